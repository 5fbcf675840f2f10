thd: the integrator on the OTA's Verilog-A model with resistive switches, a coherent sine in
* Run by the thd bench (meas/thd_bench.py), which fits the model at the corner first (benches/
* ota_fit.sp through the drawn core's extraction, meas/ota_fit.py) and includes the card (model
* ota_fit of model/ota.va) and the CMFB's capacitance a side (param ccmfb: the core's output
* capacitance less the OTA's own, from the same fit). A model bench: the OTA is the model, the
* switches are resistors (ngspice sw, on at {ron}), the phases ideal pulses; Cs, Ci and the
* sampling-phase load are the kit's cap_cmim as in scnet, so their voltage coefficient counts.
* The DAC is off: VREFP = VREFN = 0.6 V (the plates go to vdac in p2d), so each integrate phase
* adds 0.5 x the sampled input and the output is the sine's running sum.
* Input: INP - INN = A cos(2 pi f (t - ts0) + w/2), f = fs M/N (M = 3 periods in N = 128 clocks,
* w = 2 pi M/N), ts0 the first sampling instant (p1d falling). With that phase the running sum
* y[n] = 0.5 A sum_{k<=n} cos(w k + w/2) = 0.5 A sin(w (n+1)) / (2 sin(w/2)) has no constant
* part, so the output swings +-0.3 V about 0.6 V: A = 1.2 sin(w/2) = 88.3 mV for 0.6 Vpp
* differential. meas/thd.py samples OUTP - OUTN at the end of each integrate phase (p2 falling)
* from the 4th on, 128 samples, and prints thd_db (harmonics 2-5) and amp_v.
* Clock: 250 ns; p1 high 0-119.5 ns of each period, p2 125-244.5 ns (3 ns non-overlap), the
* plate-side p1d/p2d 1.5 ns later to fall (bottom-plate sampling), as clkgen makes them.
.param ron=1k rl=1.4k
* ron: the TGs' on-resistance at their nodes, 1 ns with Cs (the ron bench's time constants span
* 0.57-1.62 ns over the corners); rl: the sampling-phase load's 6 um PMOS at VCMI (~8.6 kohm um)
.param fs=4e6 tclk=250n nper=128 mcyc=3 t0=500n pi2=6.283185307179586
.param w={pi2*mcyc/nper} amp={1.2*sin(pi2*mcyc/nper/2)} ts0={t0+120.5n}
.model swr sw vt=0.5 vh=0.1 ron={ron} roff=1e12
.model swl sw vt=0.5 vh=0.1 ron={rl} roff=1e12
* ---- references and input (bench) ----
Vcmi  vcmi 0 0.75
Vcmo  vcmo 0 0.6
Vdac  vdac 0 0.6
Binp  inp_s 0 V = 0.6 + 0.5*{amp}*cos({pi2*fs*mcyc/nper}*(time - {ts0}) + {w/2})
Binn  inn_s 0 V = 0.6 - 0.5*{amp}*cos({pi2*fs*mcyc/nper}*(time - {ts0}) + {w/2})
Rinp  inp_s inp 200
Rinn  inn_s inn 200
* ---- phases: 0 V / 1 V control lines (ideal, model bench); rst high until t0 - 50 ns ----
Vp1   p1  0 PULSE(0 1 {t0} 0.5n 0.5n 119n {tclk})
Vp1d  p1d 0 PULSE(0 1 {t0} 0.5n 0.5n 120.5n {tclk})
Vp2   p2  0 PULSE(0 1 {t0+125n} 0.5n 0.5n 119n {tclk})
Vp2d  p2d 0 PULSE(0 1 {t0+125n} 0.5n 0.5n 120.5n {tclk})
Vrst  rst 0 PWL(0 1 {t0-50n} 1 {t0-49.5n} 0)
* ---- switched-capacitor network, as scnet (p side; the n side mirrors it) ----
Ssin_p  inp  spp  p1d 0 swr
Ssin_n  inn  spn  p1d 0 swr
Sscm_p  vcmi tpp  p1  0 swr
Sscm_n  vcmi tpn  p1  0 swr
Sssm_p  vinn tpp  p2  0 swr
Sssm_n  vinp tpn  p2  0 swr
Ssr_p   vdac spp  p2d 0 swr
Ssr_n   vdac spn  p2d 0 swr
XCs_p   tpp  spp  cap_cmim w=25.77u l=25.77u
XCs_n   tpn  spn  cap_cmim w=25.77u l=25.77u
XCi_p1  vinn outp cap_cmim w=25.77u l=25.77u
XCi_p2  vinn outp cap_cmim w=25.77u l=25.77u
XCi_n1  vinp outn cap_cmim w=25.77u l=25.77u
XCi_n2  vinp outn cap_cmim w=25.77u l=25.77u
* reset ties: Ci holds zero at the start
Stout_p vcmo outp rst 0 swr
Stout_n vcmo outn rst 0 swr
Stin_p  vcmi vinp rst 0 swr
Stin_n  vcmi vinn rst 0 swr
* sampling-phase load: 1.5 pF from each output to a plate tied to VCMI in p1
XCx_p   outp lxp cap_cmim w=31.6u l=31.6u
XCx_n   outn lxn cap_cmim w=31.6u l=31.6u
Slx_p   lxp vcmi p1 0 swl
Slx_n   lxn vcmi p1 0 swl
* ---- the OTA: the model, with the CMFB's capacitance a side (fitted) ----
NOTA    vinp vinn outp outn vcmo 0 ota_fit
Ccm_p   outp 0 {ccmfb}
Ccm_n   outn 0 {ccmfb}
* ---- next stage, as tb_next: 2 pF of cap_cmim a side sampling the output in p2, its far plate
* at 0.75 V, its near plate back at 0.6 V in p1 ----
Vfar    far 0 0.75
Snx_p   outp nxp p2 0 swr
Snx_n   outn nxn p2 0 swr
Snr_p   vcmo nxp p1 0 swr
Snr_n   vcmo nxn p1 0 swr
XCnx_p  nxp far cap_cmim w=36.4u l=36.4u
XCnx_n  nxn far cap_cmim w=36.4u l=36.4u
.control
set num_threads=1
save v(outp) v(outn) v(p2) v(inp) v(inn)
tran 0.5n 34u 0 1n
let p2 = v(p2)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.dat p2 outp outn
.endc
.end
