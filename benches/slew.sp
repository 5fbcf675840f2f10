slew: slew figure of merit with 20 pF on each output
* The analog blocks (blocks.inc), rst from the bench, 20 pF on each output (bench load, in place
* of the next stage). One integrate phase, stretched to 1 us, steps the differential output
* -0.3 -> +0.3 V. sr_vus: 20-80 % of that step over its time; iq_ua: the OTA's supply current (the
* core on its own pin) at rest, late in the sampling phase before the step;
* fom = sr_vus x 20 pF / (iq_ua x vdd), in V/us*pF/uW.
.include blocks.inc
.include front.inc
.include stim/slew.inc
.param cslew=20p
* Supplies ramp from 0 V in 100 ns with PD high, and the transient starts from there (uic): at
* ss_cold the circuit's operating point is ill-conditioned (doc/failures.md).
Vdda  vdda 0 PWL(0 0 100n {vdd})
Vcore vcore 0 PWL(0 0 100n {vdd})
Vddd  vddd 0 PWL(0 0 100n {vddd})
Vsib  vsib 0 PWL(0 0 100n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Xib   ibias_s vsib tb_ibias
Vib   ibias_s ibias 0
Xdut  inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd rst ibias vdda vcore vddd 0 tb_blocks
Clp   outp 0 {cslew}
Cln   outn 0 {cslew}
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(vdda) i(vcore)
tran 0.5n 2.6u uic
* the stretched integrate phase is cycle 4 (the first after reset steps to -0.3 V): its p2 starts at CLK's 5th falling edge
meas tran t_p2 when v(clk)=0.5 fall=5
let t_q1 = t_p2 - 40n
let t_q2 = t_p2 - 5n
meas tran iq avg i(vcore) from=$&t_q1 to=$&t_q2
let yd = v(outp) - v(outn)
meas tran t20 when yd=-0.18 rise=1 from=$&t_p2
meas tran t80 when yd=0.18 rise=1 from=$&t_p2
let sr_vus = 0.36 / (t80 - t20) / 1e6
let iq_ua = -iq * 1e6
meas tran vsup find v(vdda) at=$&t_p2
let fom = sr_vus * 20 / (iq_ua * vsup)
print sr_vus iq_ua fom
.endc
.end
