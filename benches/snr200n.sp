* snr200n: signal to noise ratio at 200n peak (noise estimate from .noise)

.param amp=200n
.include $ROOT/benches/snr.inc

.end
