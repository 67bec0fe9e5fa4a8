* Reference deck, separate from pohit/decks/nldm_arc.sp: sky130_fd_sc_hd__inv_1, arc A -> Y,
* at one grid point of the kit's table: input_net_transition 0.122474 ns (index_1[3]),
* total_output_net_capacitance 0.00952062 pF (index_2[3]).
* The test writes models.inc (the kit's model lines) and cell.spice (the netlist under test)
* beside this deck.
*
* (Node names avoid "gnd", which ngspice takes as node 0.)
* One run holds both edges: A rises at 1 ns (Y falls), A falls at 6 ns (Y rises).
* The 20 %..80 % time of each ramp is 0.122474 ns, so each full ramp lasts 0.122474/0.6 =
* 0.2041233 ns.  VDD = 1.8 V: 50 % = 0.9 V, 20 % = 0.36 V, 80 % = 1.44 V.
*
* The driver's charge is read by a circuit integrator: F1 copies the current through the
* zero-volt source Vsense (driver -> pin A) into the 0.1 pF capacitor Cq, so v(q) = Q / 0.1 pF.
* The charge over a ramp is v(q) at its end minus v(q) at its start.

.include "models.inc"
.include "cell.spice"
.temp 25

Vpwr pwr 0 1.8
Vgnd vss 0 0
Vdrv drv 0 PWL(0 0 1n 0 1.2041233n 1.8 6n 1.8 6.2041233n 0)
Vsense drv a 0
Xinv a vss vss pwr pwr y sky130_fd_sc_hd__inv_1
Cload y 0 0.00952062p

F1 0 q Vsense 1
Cq q 0 0.1p
Rq q 0 1e15

.control
tran 0.2p 11n 0 0.2p
meas tran slew_in_rise trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1
meas tran slew_in_fall trig v(a) val=1.44 fall=1 targ v(a) val=0.36 fall=1
meas tran ref_cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran ref_fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran ref_cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran ref_rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
meas tran q_r0 find v(q) at=1n
meas tran q_r1 find v(q) at=1.2041233n
meas tran q_f0 find v(q) at=6n
meas tran q_f1 find v(q) at=6.2041233n
meas tran y_mid find v(y) at=5.9n
meas tran y_end find v(y) at=10.9n
.endc
.end
