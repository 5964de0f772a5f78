* snr50n: signal to noise ratio at 50n peak (noise estimate from .noise)

.param amp=50n
.include $ROOT/benches/snr.inc

.end
