* snr2u_constant: signal to noise ratio at 2u peak on the bias held for a 2u peak

.param amp=2u held=2u
.include $ROOT/benches/snr_sweep.inc

.end
