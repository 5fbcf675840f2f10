settle: integrator 0.6 V differential steps up and down in stretched (1 us) integrate phases
* The whole integrator (sequencer, clock generator, bias, core, switches) with the references at
* 0.9/0.3 V, every source within 0.3-0.9 V (review R6). Two integrate phases are stretched to 1 us:
* -0.3 -> +0.3 V and back. meas/figures.py (settle) takes t0 where p2d (the plate-side integrate
* phase at the switches) crosses half supply, and prints error_pct, the error 100 ns after t0 off
* the phase's settled value as a share of the step, the worse direction, and t_settle_ns.
.include ../build/layout/integrator_wired.spice
.include ../build/rtl/wake_seq.spice
.include front.inc
.include stim/settle.inc
* Supplies ramp from 0 V in 100 ns with PD high, and the transient starts from there (uic): at
* ss_cold the circuit's operating point is ill-conditioned (doc/failures.md).
Vdda  vdda 0 PWL(0 0 100n {vdd})
Vddd  vddd 0 PWL(0 0 100n {vddd})
Vsib  vsib 0 PWL(0 0 100n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Xib   ibias_s vsib tb_ibias
Vib   ibias_s ibias 0
Xdut  inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd ready ibias vdda vddd 0 integrator
Xnp   outp ns2 ns2b ns1 ns1b vddd 0 tb_next
Xnn   outn ns2 ns2b ns1 ns1b vddd 0 tb_next
.control
set num_threads=1
save v(clk) v(pd) v(outp) v(outn) v(xdut.p2d)
tran 0.2n 4.15u uic
let clk = v(clk)
let pd = v(pd)
let outp = v(outp)
let outn = v(outn)
let p2d = v(xdut.p2d)
set wr_singlescale
set wr_vecnames
wrdata settle.dat clk pd outp outn p2d
.endc
.end
