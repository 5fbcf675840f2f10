overload: 8 cycles past range with DFB held, then back under a quantiser
* The analog blocks without the sequencer (blocks.inc), rst from the bench, the core on its own
* supply pin: PD falls at 200 ns, rst falls on the 4th CLK rising edge after (the CMFB precharged
* by the rst tie). DFB comes from a bench quantiser: 1 when OUTP > OUTN at the CLK rising edge
* that ends an integrate phase (a first-order loop: at Vin = 0 each step is -+0.3 V). After 3 such
* cycles, 8 cycles at Vin = +0.3 V with DFB held low add +0.45 V each (ideal 3.6 V), so the outputs
* run into the rails and the NCA's cross-coupled pairs sit at full class-AB modulation; then Vin = 0
* under the quantiser again for 9 cycles (benches/patterns.py, overload).
* meas/figures.py (overload) judges each step (y 0.5 ns before the CLK edge that ends its phase,
* less the same one phase before) against the last step of the same sign in the record, where
* the quantiser's limit cycle runs between the same two levels, within +-0.3 V. Neither the ideal
* 0.5 (Vin - Vdac) nor the steps before the overload is exact: the OTA's finite gain leaves steps
* 0.2-0.3 % short of the ideal, by an amount that depends on the levels a step runs between, and
* before the overload the quantiser runs between other levels (pre_dev_pct prints the difference).
* step_err_pct: the worst error from the 3rd integrate phase after the quantiser takes DFB back
* on; recovery_phases, in_range_phase, in_range_err_pct: how long the steps take to come within
* 0.1 %, the first phase that starts within +-0.3 V, the worst error from there on; i_dev_pct:
* the OTA's current (core supply pin, mean of the last 2 cycles) against its mean over the 2
* cycles before the overload.
.include blocks.inc
.include front.inc
.include stim/overload.inc
* Supplies ramp from 0 V in 100 ns with PD high, and the transient starts from there (uic): at
* ss_cold the circuit's operating point is ill-conditioned (doc/failures.md).
Vdda  vdda  0 PWL(0 0 100n {vdd})
Vcore vcore 0 PWL(0 0 100n {vdd})
Vddd  vddd  0 PWL(0 0 100n {vddd})
Vsib  vsib  0 PWL(0 0 100n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Xib   ibias_s vsib tb_ibias
Vib   ibias_s ibias 0
Xdut  inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd rst ibias vdda vcore vddd 0 tb_blocks
Xnp   outp ns2 ns2b ns1 ns1b vddd 0 tb_next
Xnn   outn ns2 ns2b ns1 ns1b vddd 0 tb_next

* Bench quantiser (bench, not IP), the modulator's comparator: samples the sign of OUTP - OUTN at
* each CLK rising edge (the end of an integrate phase) and sets DFB after it, held low while ovl
* is high; into the DFB pin as the other logic drivers: 50 ohm, 1 ns edges, 0.2 pF of line.
Bqy   qy 0 V = 0.6 + v(outp) - v(outn)
Aqin  [qy clk ovl] [qyd clkd ovld] tb_qadc
Aqn   ovld ovlb tb_qinv
Aqa   [qyd ovlb] qdd tb_qand
Aqf   qdd clkd NULL NULL qq NULL tb_qdff
Aqo   [qq] [qa] tb_qdac
Bdfb  dfb_s 0 V = {vddd} * v(qa)
Rdfb  dfb_s dfb 50
Cdfb  dfb 0 0.2p
* thresholds at 0.6 V: OUTP = OUTN for qy, half the logic swing for CLK and ovl
.model tb_qadc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n)
.model tb_qinv d_inverter(rise_delay=0.1n fall_delay=0.1n)
.model tb_qand d_and(rise_delay=0.1n fall_delay=0.1n)
.model tb_qdff d_dff(clk_delay=0.5n)
.model tb_qdac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

.control
set num_threads=1
save v(clk) v(ovl) v(inp) v(inn) v(vrefp) v(vrefn) v(dfb) v(outp) v(outn) i(vcore)
* the record ends 5 ns after the last CLK rising edge, before PD rises
tran 1n 6.055u uic
let clk = v(clk)
let ovl = v(ovl)
let inp = v(inp)
let inn = v(inn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let dfb = v(dfb)
let outp = v(outp)
let outn = v(outn)
let iota = -i(vcore)
set wr_singlescale
set wr_vecnames
wrdata overload.dat clk ovl inp inn vrefp vrefn dfb outp outn iota
.endc
.end
