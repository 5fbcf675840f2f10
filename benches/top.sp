top: whole integrator, one burst at the working references (0.71/0.49 V) with the bits of the ideal second-order loop
* Every block as transistors and the sequencer's sg13g2_stdcell netlist acting. The error of each
* integrate phase against y[n] = y[n-1] + 0.5 (Vin - Vdac) is computed from the pins by
* meas/figures.py (function), as a share of 0.6 V.
.include ../build/layout/integrator_wired.spice
.include ../build/rtl/wake_seq.spice
.include front.inc
.include stim/top.inc
* Supplies ramp from 0 V in 100 ns with PD high, and the transient starts from there (uic): at
* ss_cold the circuit's operating point is ill-conditioned (doc/failures.md).
Vdda  vdda 0 PWL(0 0 100n {vdd})
Vddd  vddd 0 PWL(0 0 100n {vddd})
Vsib  vsib 0 PWL(0 0 100n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs vrp=0.71 vrn=0.49
Xib   ibias_s vsib tb_ibias
Vib   ibias_s ibias 0
Xdut  inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd ready ibias vdda vddd 0 integrator
Xnp   outp ns2 ns2b ns1 ns1b vddd 0 tb_next
Xnn   outn ns2 ns2b ns1 ns1b vddd 0 tb_next
.control
set num_threads=1
save v(clk) v(pd) v(ready) v(inp) v(inn) v(vrefp) v(vrefn) v(dfb) v(outp) v(outn)
tran 0.5n 4.2u uic
let clk = v(clk)
let pd = v(pd)
let ready = v(ready)
let inp = v(inp)
let inn = v(inn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let dfb = v(dfb)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata top.dat clk pd ready inp inn vrefp vrefn dfb outp outn
.endc
.end
