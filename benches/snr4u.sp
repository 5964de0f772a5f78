* snr4u: signal to noise ratio at 4u peak (noise estimate from .noise)

.param amp=4u
.include $ROOT/benches/snr.inc

.end
