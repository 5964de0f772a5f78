* snr100n: signal to noise ratio at 100n peak (noise estimate from .noise)

.param amp=100n
.include $ROOT/benches/snr.inc

.end
