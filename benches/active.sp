active: mean supply current (VDDA, VDDD and IBIAS) while integrating at 4 MHz
* The whole integrator integrating a pattern (references 0.9/0.3 V, the next stage loading each
* output). The mean is taken over 8 clock cycles from READY rising: VDDA + VDDD + the current
* into the IBIAS pin (counted as supply current).
.include ../build/layout/integrator_wired.spice
.include ../build/rtl/wake_seq.spice
.include front.inc
.include stim/active.inc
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
save v(ready) i(vdda) i(vddd) i(vib)
tran 0.5n 3.4u uic
meas tran t_ready when v(ready)=0.5 rise=1
let t_a = t_ready
let t_b = t_ready + 2u
meas tran ia avg i(vdda) from=$&t_a to=$&t_b
meas tran id avg i(vddd) from=$&t_a to=$&t_b
meas tran ib avg i(vib) from=$&t_a to=$&t_b
let idda_ua = -ia * 1e6
let iddd_ua = -id * 1e6
let ibias_ua = ib * 1e6
let idd_ua = idda_ua + iddd_ua + ibias_ua
print idda_ua iddd_ua ibias_ua idd_ua
.endc
.end
