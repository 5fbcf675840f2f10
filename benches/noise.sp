noise: an estimate of the integrator's input-referred noise, from .noise on the core in its integrate-phase loop
* AN ESTIMATE, not a simulation of the clocked circuit: ngspice has no periodic noise analysis and
* its devices are silent in transient, so the OTA's noise comes from .noise on the core (the drawn
* core's extraction in every run that signoff makes) held in the integrate-phase (p2) feedback
* network of the pm bench's case A, and the switches' kT/C noise is added by its formula.
* No row judges these figures; they are printed for the datasheet.
*
* The loop (p2): Ci = 2 pF from each output to the opposite summing node, Cs = 1 pF from that node
* to its plate (at a reference in p2: AC ground), Cp = 0.33 pF on each summing node, {cload} = 2 pF
* a side (the next stage). The core on its own bias block (IBIAS from the bench's transistor
* source, whose noise is counted: a reference's), c1 high (Cc on the outputs, Cr away), rst and PD
* low. The bench's DC parts are noiseless (noisy=0), so that they add nothing the circuit has:
* the 1 Gohm differential DC feedback that holds the summing nodes at 0.75 V (tb_loopq, as tb_loop
* of the pm bench), and the 100 Mohm DC model of the CMFB's refresh (tb_cmdcq, as tb_cmdc).
* Vt: a zero source in series with the OTA's input inp (the pm bench's break point), to which
* .noise refers the OTA's noise: one side alone drives the difference of the inputs as a
* differential source would.
*
* Why the summing node is what is sampled: in p1 the summing node holds its charge (Ci, Cp: Cs is
* away on its own top-plate switch), so the charge that each p2 moves onto Ci is
* Cs (Vin - Vdac) + Cs vs + (Ci + Cp)(vs[n] - vs[n-1]), with vs the summing node's differential
* voltage as p2 ends. Referred to the input (over Cs) each sample carries vs[n] once; the last
* term is first-order shaped and leaves the signal band. So the OTA's share per sample is the
* summing node's noise in the p2 loop, integrated over all frequencies (it is sampled at the end of
* every p2, so it folds: white over 0..fs/2), and below ~1 kHz the OTA's own input noise (its 1/f
* part) passes as it is.
*
* Printed (differential, at the integrator's input INP - INN unless said):
*   vn_1hz_nv ... vn_1mhz_nv   OTA input-referred noise density at 1, 10, 100 Hz, 1 kHz and 1 MHz (nV/rtHz)
*   vn_band_uv                 OTA input-referred noise, rms over the signal band 0.5 Hz - 1 kHz (uV)
*   vn_fs2_uv                  the same, 0.5 Hz - fs/2 = 2 MHz, unsampled (uV)
*   vs_sample_uv               the summing node's noise in the p2 loop, 0.5 Hz - 10 GHz: the OTA's
*                              noise in each sample (uV rms a sample)
*   ktc_sample_uv              the switches' kT/C on Cs a sample, sqrt(4 kT / Cs): p1 leaves kT/Cs on
*                              each side's Cs, and the p2 transfer at most as much again
*   ci_reset_uv                kT/C of Ci, sqrt(2 kT / Ci) at the output: Ci is never switched while
*                              running, so it samples its kT/C once, as rst opens at wake-up, an
*                              offset held for the burst; not in the in-band sum
*   osr                        fs / (2 x 1 kHz) = 2000: the share of a sample's white noise in band
*   vin_band_uv                the estimate: sqrt(vn_band^2 + (vs_sample^2 + ktc_sample^2) / osr)
*   snr_db                     a full-scale sine at the working references (0.11 V differential
*                              peak at the input, 77.8 mV rms) over vin_band_uv
* Written: noise.dat, the OTA's input-referred density (V/rtHz) against frequency, 1 Hz - 10 MHz.
* kT at the run's temperature (the device temperature that ngspice reports, @Rtk[temp]); Cs and
* Ci at their nominal 1 and 2 pF. The operating point is the balanced one (outputs at 0.6 V).
.param cload=2p
.include front.inc
* tb_cmdcq: tb_cmdc of the DC and AC benches (the refresh's DC effect), noiseless
.subckt tb_cmdcq outp outn vcmfb vcmo vbcm
Rdp outp a 100Meg noisy=0
Edp a vcmfb vcmo vbcm 1
Rdn outn b 100Meg noisy=0
Edn b vcmfb vcmo vbcm 1
.ends tb_cmdcq
* tb_loopq: the integrate-phase network (bench: ideal capacitors, noiseless DC feedback)
.subckt tb_loopq op on fp fn vss
Bdn   xdn vss V = 0.75 + (v(op) - v(on))/2
Rdn   xdn fn 1G noisy=0
Bdp   xdp vss V = 0.75 - (v(op) - v(on))/2
Rdp   xdp fp 1G noisy=0
Cip   op fn 2p
Cin   on fp 2p
Csp   fp vss 1p
Csn   fn vss 1p
Cpp   fp vss 0.33p
Cpn   fn vss 0.33p
.ends tb_loopq
Vdda  vdda 0 {vdd}
Vsib  vsib 0 {vdd}
Vpd   pd 0 0
Vcmo  vcmo 0 0.6
Vc1   c1 0 {vdd}
Vc1b  c1b 0 0
Vc2   c2 0 0
Vc2b  c2b 0 {vdd}
Vrst  rst 0 0
Xib   ibias vsib tb_ibias
Xb    ibias pd vbn vbcn vbcp ibcm vdda 0 bias
X1    inp inn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vdda 0 core
Xd    outp outn vcmfb vcmo ibcm tb_cmdcq
Xl    outp outn fp fn 0 tb_loopq
Clp   outp 0 {cload}
Cln   outn 0 {cload}
Vt    inp fp dc 0 ac 1
Vtn   inn fn dc 0
* carries nothing: its device temperature is the run's
Rtk   tk 0 1k noisy=0
.control
set num_threads=1
op
* densities at whole decades (index 10 k is 10^k Hz); then the three bands
noise v(outp,outn) vt dec 10 1 10Meg
* the density against frequency for the datasheet (doc/plots.py)
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
noise v(outp,outn) vt dec 20 0.5 1k
noise v(outp,outn) vt dec 20 0.5 2Meg
noise v(fp,fn) vt dec 20 0.5 10G
* the figures in a plot of their own, from the plots by name (op1; noise1/2 ... noise7/8)
setplot new
let kt = 1.380649e-23 * (op1.@rtk[temp] + 273.15)
let dens = noise1.inoise_spectrum
let vn_1hz_nv = dens[0] * 1e9
let vn_10hz_nv = dens[10] * 1e9
let vn_100hz_nv = dens[20] * 1e9
let vn_1khz_nv = dens[30] * 1e9
let vn_1mhz_nv = dens[60] * 1e9
let vn_band_uv = noise4.inoise_total * 1e6
let vn_fs2_uv = noise6.inoise_total * 1e6
let vs_sample_uv = noise8.onoise_total * 1e6
let ktc_sample_uv = sqrt(4 * kt / 1e-12) * 1e6
let ci_reset_uv = sqrt(2 * kt / 2e-12) * 1e6
let osr = 4e6 / (2 * 1e3)
let vin_band_uv = sqrt(vn_band_uv^2 + (vs_sample_uv^2 + ktc_sample_uv^2) / osr)
let snr_db = db(0.11 / sqrt(2) / (vin_band_uv * 1e-6))
print vn_1hz_nv vn_10hz_nv vn_100hz_nv vn_1khz_nv vn_1mhz_nv
print vn_band_uv vn_fs2_uv vs_sample_uv ktc_sample_uv ci_reset_uv
print osr vin_band_uv snr_db
.endc
.end
