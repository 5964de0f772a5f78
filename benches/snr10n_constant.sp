* snr10n_constant: signal to noise ratio at 10n peak on the bias held for a 2u peak

.param amp=10n held=2u
.include $ROOT/benches/snr_sweep.inc

.end
