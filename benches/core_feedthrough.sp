* core_feedthrough: bias step 100 nA to 1 uA with the filter core drawn

* The core comes from the sign-off netlist (extracted once drawn); the other
* cells stay schematic.
.include $ROOT/build/xschem/faglog_tune.spice
.include $ROOT/build/xschem/faglog_input.spice
.include $ROOT/build/xschem/faglog_detector.spice
.include $ROOT/build/xschem/faglog_biasmirror.spice
.include $ROOT/build/xschem/faglog_output.spice
.include $ROOT/benches/feedthrough.inc

.end
