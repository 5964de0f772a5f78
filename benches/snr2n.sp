* snr2n: signal to noise ratio at 2n peak (noise estimate from .noise)

.param amp=2n
.include $ROOT/benches/snr.inc

.end
