pd: supply current in power-down with the clock stopped (VDDA, VDDD and IBIAS)
* Two whole integrators, each on its own supplies, entered from 2 us of clocking (so vcmfb and the
* refresh capacitors hold their active levels, review R4): PD rises at 2.1 us, then the clock
* stops low (_lo) or high (_hi). Currents are averaged over 100 ns at 1 us and at 20 us after PD
* rises; idd_ua is the worse circuit at 20 us.
.include ../build/layout/integrator_wired.spice
.include ../build/rtl/wake_seq.spice
.include front.inc
.include stim/pd.inc
* Supplies ramp from 0 V in 100 ns with PD high, and the transient starts from there (uic): at
* ss_cold the circuit's operating point is ill-conditioned (doc/failures.md).
Vddd  vddd 0 PWL(0 0 100n {vddd})
Vsib  vsib 0 PWL(0 0 100n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Vinp  inp 0 0.6
Vinn  inn 0 0.6
Vdfb  dfb 0 0
Vaa   vdda_lo 0 PWL(0 0 100n {vdd})
Vda   vddd_lo 0 PWL(0 0 100n {vddd})
Xiba  iba_s vsib tb_ibias
Vita  iba_s ibias_lo 0
Xlo   inp inn outp_lo outn_lo vcmi vcmo vrefp vrefn dfb clk_lo pd ready_lo ibias_lo vdda_lo vddd_lo 0 integrator
Vab   vdda_hi 0 PWL(0 0 100n {vdd})
Vdb   vddd_hi 0 PWL(0 0 100n {vddd})
Xibb  ibb_s vsib tb_ibias
Vitb  ibb_s ibias_hi 0
Xhi   inp inn outp_hi outn_hi vcmi vcmo vrefp vrefn dfb clk_hi pd ready_hi ibias_hi vdda_hi vddd_hi 0 integrator
.control
set num_threads=1
save i(vaa) i(vda) i(vita) i(vab) i(vdb) i(vitb)
tran 2n 22.2u uic
let i_lo = i(vita) - i(vaa) - i(vda)
let i_hi = i(vitb) - i(vab) - i(vdb)
meas tran a1 avg i_lo from=3.1u to=3.2u
meas tran b1 avg i_hi from=3.1u to=3.2u
meas tran a20 avg i_lo from=22.0u to=22.1u
meas tran b20 avg i_hi from=22.0u to=22.1u
let idd_1us_lo_ua = a1 * 1e6
let idd_1us_hi_ua = b1 * 1e6
let idd_lo_ua = a20 * 1e6
let idd_hi_ua = b20 * 1e6
let idd_ua = (idd_lo_ua + idd_hi_ua + abs(idd_lo_ua - idd_hi_ua)) / 2
print idd_1us_lo_ua idd_1us_hi_ua idd_lo_ua idd_hi_ua idd_ua
.endc
.end
