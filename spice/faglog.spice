* ----------------------------------------------------------------------------
* faglog.spice  dynamically biased log-domain low-pass channel
* ----------------------------------------------------------------------------

.subckt faglog vdd vss inp inn out env itune ibias dyn
xch     vdd vss inp inn out env itune ibias dyn inp hold hold vrs vrs  faglog_loops
.ends faglog

* ------------------------------------------------------------ channel with its loops brought out
* Each loop of the channel crosses a cell boundary on one net, brought out
* here as a driving side (_a) and a driven side (_b) so that a testbench can
* open it: hold (detector) and vrs (reference node). The input loop of half A
* opens at its pin, with the compressor drain ina as the driving side and the
* pin inp itself as the driven side. A break on la would leave the gate of
* the detector copy on the other side from the compressor, and the two would
* close a second loop through lref in the opened circuit.

.subckt faglog_loops vdd vss inp inn out env itune ibias dyn
+ ina hold_a hold_b vrs_a vrs_b
xtune   vdd vss itune pb nc vrr vcas lref vrs_a vcl rdy       faglog_tune
xcore   vdd vss ina inn la lb outa outb lref vrs_b nc vrr     faglog_core
xina    vdd vss inp la lref cpa cla vcl itune                 faglog_input
xinb    vdd vss inn lb lref cpb clb vcl itune                 faglog_input
xdet    vdd vss cpa cpb cla clb det hold_a hold_b itune pb rdy faglog_detector
xbias   vdd vss det ibias dyn inp inn env itune pb            faglog_biasmirror
xout    vdd vss outa outb out vcas                            faglog_output

* ------------------------------------------------------------ wire loads
* Estimated from the floorplan at about 0.1 fF/um of metal 2 to 4; pins and
* bias lines run across the block. The filter core is drawn, and its
* extracted netlist carries its own wiring: 51 fF (vrs) to 650 fF (nc) on
* each port net, against 20 to 80 fF that these nets were estimated at. So
* the nets that touch the core (la, lb, lref, vrs, outa, outb, nc, vrr) have
* no estimate here any more; the pins keep theirs for the wire to the
* source.
cw_inp   inp    vss  60f
cw_inn   inn    vss  60f
cw_cpa   cpa    vss  40f
cw_cpb   cpb    vss  40f
cw_cla   cla    vss  40f
cw_clb   clb    vss  40f
cw_det   det    vss  30f
cw_hold  hold_b vss  10f
cw_out   out    vss  50f
cw_env   env    vss  50f
cw_itune itune  vss  80f
cw_pb    pb     vss  80f
cw_vcas  vcas   vss  20f
cw_vcl   vcl    vss  20f
cw_rdy   rdy    vss  20f
.ends faglog_loops
