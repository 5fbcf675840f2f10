step: integrator 20 mV differential steps up and back in stretched integrate phases
* VREFP = VREFN = 0.6 V, so the DAC adds nothing whatever DFB is; {cload} replaces the next stage.
.param cload=1p
.include ../build/layout/integrator_wired.spice
.include ../build/rtl/wake_seq.spice
.include front.inc
.include stim/step.inc
* Supplies ramp from 0 V in 100 ns with PD high, and the transient starts from there (uic)
Vdda  vdda 0 PWL(0 0 100n {vdd})
Vddd  vddd 0 PWL(0 0 100n {vddd})
Vsib  vsib 0 PWL(0 0 100n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs vrp=0.6 vrn=0.6
Xib   ibias_s vsib tb_ibias
Vib   ibias_s ibias 0
Xdut  inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd ready ibias vdda vddd 0 integrator
Clp   outp 0 {cload}
Cln   outn 0 {cload}
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.p2d)
tran 0.2n 2.78u uic
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let p2d = v(xdut.p2d)
set wr_singlescale
set wr_vecnames
wrdata step.dat clk outp outn p2d
.endc
.end
