cm: output common mode after the switched-capacitor CMFB has settled, untrimmed
* The analog blocks without the sequencer (blocks.inc: clock generator, bias, core, switches),
* rst from the bench: PD falls at 20 ns as the supplies reach their level, rst falls on the 2nd
* CLK rising edge after (the bias settled, the CMFB precharged by the rst tie through one cycle of
* its phases), then 10 cycles of alternating steps (+-0.15 V), the next stage loading each output.
* Mismatch acts in the samples that signoff runs.
* vcm_err_mv: output common mode minus 0.6 V at the end of the last integrate phase.
* vcm_err_p1_mv: the same at the end of the sampling phase before it (0.5 ns before CLK falls), where
* the output is held for the next stage to sample.
* vcm_drift_mv: how far it moved over the last cycle (end of the last integrate phase against the
* one before): the CMFB has settled only where this is small (the refresh leaves Cc/(Cc+Cr) of an
* error per cycle). vcmfb_vbcm_mv: vcmfb - vbcm there (the CMFB's correction).
.include blocks.inc
.include front.inc
.include stim/cm.inc
* Supplies ramp from 0 V in 20 ns with PD high, and the transient starts from there (uic): at
* ss_cold the circuit's operating point is ill-conditioned (doc/failures.md).
Vdda  vdda 0 PWL(0 0 20n {vdd})
Vddd  vddd 0 PWL(0 0 20n {vddd})
Vsib  vsib 0 PWL(0 0 20n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Xib   ibias_s vsib tb_ibias
Vib   ibias_s ibias 0
Xdut  inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd rst ibias vdda vdda vddd 0 tb_blocks
Xnp   outp ns2 ns2b ns1 ns1b vddd 0 tb_next
Xnn   outn ns2 ns2b ns1 ns1b vddd 0 tb_next
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.vcmfb) v(xdut.ibcm)
* Steps of at most 2 ns (the default is the 0.5 ns print step): the common mode moves slowly
* between the clock edges, and the tolerance sets the steps at the edges; on the extracted core at
* tt it reads within 0.01 mV of the 0.5 ns run in 80 % of the time (doc/failures.md, CI time).
tran 0.5n 2.91u 0 10n uic
* the last CLK rising edge before PD rises ends the last integrate phase
meas tran t_end when v(clk)=0.5 rise=last
* and the last falling edge, which ends the sampling phase before it (the run stops before the next)
meas tran t_p1 when v(clk)=0.5 fall=last
let t_a = t_end - 0.5n
let t_b = t_end - 250.5n
let t_c = t_p1 - 0.5n
let ocm = v(outp) + v(outn)
let fbd = v(xdut.vcmfb) - v(xdut.ibcm)
meas tran cm_a find ocm at=$&t_a
meas tran cm_b find ocm at=$&t_b
meas tran cm_c find ocm at=$&t_c
meas tran fb_a find fbd at=$&t_a
let vcm_err_mv = (cm_a / 2 - 0.6) * 1000
let vcm_drift_mv = abs(cm_a - cm_b) / 2 * 1000
let vcmfb_vbcm_mv = fb_a * 1000
let vcm_err_p1_mv = (cm_c / 2 - 0.6) * 1000
print vcm_err_mv vcm_err_p1_mv vcm_drift_mv vcmfb_vbcm_mv
.endc
.end
