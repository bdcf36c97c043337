* ----------------------------------------------------------------------------
* stimulus.spice   pin drive and loads of the Bhanu benches
* ----------------------------------------------------------------------------

.include ../design/bhanu.spice

* ------------------------------------------------------------------- frame ---
* The run starts in the state that a full reset leaves (the case deck holds
* the driver outputs and the loads there at the operating point). The first
* rising clock edge is at 0.1 ns, so the sequencer takes over within 0.4 ns.
* After nreset cycles of reset come the 32-cycle window and nhold cycles of
* hold. The held output is flat to 0.02% over the 8-cycle hold of a frame,
* so most cases hold for 2 cycles and are read over the second. rst_n moves
* 0.2 ns after a falling clock edge. A bench stops just after rst_n falls,
* or with tstop at the end of the next reset.
.param tclk   = {1/(32*bw)}
.param tedge  = 0.1n
.param trise  = {tedge + (nreset - 0.5)*tclk + 0.2n}
.param tfall  = {trise + (32 + nhold)*tclk}
.param tnext  = {tfall + 40*tclk}
.param tstop  = {tfall + 0.3n + nextreset*40*tclk}
.tran {tmax} {tstop} 0 {tmax}

* ---------------------------------------------------------------- supplies ---
* A bench that sweeps the ripple sets fripple again after this file.
.param fripple = 50meg
vdd    vdd_s  0      dc {vdd} sin({vdd} {aripple} {fripple} 0 0 {pripple})
rvdd   vdd_s  VDD    0.05
ibias  0      ibias  10u
rbias  ibias  0      1meg

* ---------------------------------------------------------------------- LO ---
* Square waves with tanh edges: 40 ps from 10 to 90% (atanh(0.8) = 1.0986),
* and no corners, which would each cost the transient a breakpoint.
.param twopi  = 6.283185307
.param klo    = {2.197/(twopi*flo*40p)}
.param kclk   = {2.197/(twopi*100p/tclk)}
blop   lo_s_p 0      v = {0.45 + 0.45*tanh(klo*sin(2*pi*flo*time))}
blon   lo_s_n 0      v = {0.45 - 0.45*tanh(klo*sin(2*pi*flo*time))}
rlop   lo_s_p lo_p   50
rlon   lo_s_n lo_n   50

* ----------------------------------------------------------- window clock ---
bclk   clk_s  0      v = {0.5*vdd*(1 + tanh(kclk*sin(2*pi*(time - tedge)/tclk)))}
rclk   clk_s  clk    50
vrst   rst_s  0      pwl(0 0 {trise} 0 {trise + 100p} {vdd} {tfall} {vdd} {tfall + 100p} 0
+                        {tnext} 0 {tnext + 100p} {vdd})
rrst   rst_s  rst_n  50
vsel0  sel0   0      {sel0}
vsel1  sel1   0      {sel1}

* ---------------------------------------------------------------------- RF ---
* Floating 50 ohm source, 63.2 mV peak open circuit for -20 dBm.
vrf    rf_s_p rf_s_n sin(0 {arf} {frf} 0 0 {prf})
rrfp   rf_s_p rf_p   25
rrfn   rf_s_n rf_n   25

* ---------------------------------------------------------------- IF loads ---
cifp   if_p   0      2p
cifn   if_n   0      2p

xdut   VDD 0 rf_p rf_n lo_p lo_n clk rst_n sel0 sel1 ibias if_p if_n bhanu
