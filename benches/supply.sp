* supply: out current per volt of vdd, 100 Hz to 100 kHz, at the floor and at 1 uA

.include $ROOT/benches/supply.inc

.end
