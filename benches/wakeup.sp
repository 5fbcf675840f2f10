wakeup: from PD falling to the first integrate phase settled within 0.1 %, from a long power-down
* Two whole integrators side by side on the same sources (review R3): after a long power-down the
* floating CMFB nodes may have leaked anywhere, so one starts with the refresh capacitors' plates
* at 0 V (_lo) and the other at VDDA (_hi) (wakeup_ic.inc). PD falls at 100 ns; the input alternates so
* that the steps alternate +-0.15 V. meas/figures.py (wakeup) prints t_ns (the row), and
* ready_err_pct: the worst error of the step that ends as READY rises and of every later one, as a
* share of the steady-state step (READY must not rise on an inaccurate step), for the worse
* circuit and each. The deck prints vcmfb - vbcm 2 ns before rst falls (the rst tie's precharge).
.include ../build/layout/integrator_wired.spice
.include ../build/rtl/wake_seq.spice
.include front.inc
.include stim/wakeup.inc
* Supplies ramp from 0 V in 20 ns with PD high, and the transient starts from there (uic): at
* ss_cold the circuit's operating point is ill-conditioned (doc/failures.md).
Vdda  vdda 0 PWL(0 0 20n {vdd})
Vddd  vddd 0 PWL(0 0 20n {vddd})
Vsib  vsib 0 PWL(0 0 20n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Xiba  iba_s vsib tb_ibias
Xibb  ibb_s vsib tb_ibias
Vita  iba_s ibias_lo 0
Vitb  ibb_s ibias_hi 0
Xlo   inp inn outp_lo outn_lo vcmi vcmo vrefp vrefn dfb clk pd ready_lo ibias_lo vdda vddd 0 integrator
Xhi   inp inn outp_hi outn_hi vcmi vcmo vrefp vrefn dfb clk pd ready_hi ibias_hi vdda vddd 0 integrator
Xnpl  outp_lo ns2 ns2b ns1 ns1b vddd 0 tb_next
Xnnl  outn_lo ns2 ns2b ns1 ns1b vddd 0 tb_next
Xnph  outp_hi ns2 ns2b ns1 ns1b vddd 0 tb_next
Xnnh  outn_hi ns2 ns2b ns1 ns1b vddd 0 tb_next
.include wakeup_ic.inc
.control
set num_threads=1
save v(clk) v(pd) v(outp_lo) v(outn_lo) v(ready_lo) v(outp_hi) v(outn_hi) v(ready_hi)
+ v(xlo.rst) v(xhi.rst) v(xlo.vcmfb) v(xlo.ibcm) v(xhi.vcmfb) v(xhi.ibcm)
* steps of at most 2 ns between the clock generator's edges (the stimulus paces them near the
* edges); the steps are sampled 0.5 ns before each CLK edge, on the settled output
tran 0.5n 4.25u 0 2n uic
meas tran t_rst_lo when v(xlo.rst)=0.5 fall=1
let t_pre_lo = t_rst_lo - 2n
meas tran t_rst_hi when v(xhi.rst)=0.5 fall=1
let t_pre_hi = t_rst_hi - 2n
meas tran cm_lo find v(xlo.vcmfb) at=$&t_pre_lo
meas tran bm_lo find v(xlo.ibcm) at=$&t_pre_lo
meas tran cm_hi find v(xhi.vcmfb) at=$&t_pre_hi
meas tran bm_hi find v(xhi.ibcm) at=$&t_pre_hi
let vcmfb_rst_lo_mv = (cm_lo - bm_lo) * 1000
let vcmfb_rst_hi_mv = (cm_hi - bm_hi) * 1000
print vcmfb_rst_lo_mv vcmfb_rst_hi_mv
let clk = v(clk)
let pd = v(pd)
let outp_lo = v(outp_lo)
let outn_lo = v(outn_lo)
let ready_lo = v(ready_lo)
let outp_hi = v(outp_hi)
let outn_hi = v(outn_hi)
let ready_hi = v(ready_hi)
set wr_singlescale
set wr_vecnames
wrdata wake.dat clk pd outp_lo outn_lo ready_lo outp_hi outn_hi ready_hi
.endc
.end
