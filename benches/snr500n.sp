* snr500n: signal to noise ratio at 500n peak (noise estimate from .noise)

.param amp=500n
.include $ROOT/benches/snr.inc

.end
