* snr3u: signal to noise ratio at 3u peak (noise estimate from .noise)

.param amp=3u
.include $ROOT/benches/snr.inc

.end
