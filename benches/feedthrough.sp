* feedthrough: constant-bias step 100 nA to 1 uA with no input

.include $ROOT/benches/feedthrough.inc

.end
