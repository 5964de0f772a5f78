* snr1u: signal to noise ratio at 1u peak (noise estimate from .noise)

.param amp=1u
.include $ROOT/benches/snr.inc

.end
