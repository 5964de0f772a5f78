* snr20n: signal to noise ratio at 20n peak (noise estimate from .noise)

.param amp=20n
.include $ROOT/benches/snr.inc

.end
