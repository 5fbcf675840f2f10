clkgen: non-overlapping two-phase generator at 4 MHz, loaded by scnet's switch gates
* CLK from 50 ohm with 1 ns edges, PD and RST from 50 ohm with 1 ns edges. Timeline:
*   0-0.6 us    PD = 1, RST = 1, CLK stopped low              -> ipd (clock low)
*   0.7 us      PD falls; RST stays high until 2.1 us          -> p phases must stay low, c run
*   2.1 us      RST falls 0.5 ns after the CLK edge that starts a p1 (as the sequencer's flop)
*   2.35-4.35   eight cycles: non-overlap, lag, mean VDDD current
*   4.7 us      PD and RST rise; CLK stops high at 4.65 us     -> ipd (clock high), 5.2-5.6 us
* Non-overlap: p1 rising (50%) after p2d falling (50%), and p2 rising after p1d falling.
* Lag: p1d falling after p1 falling, p2d after p2. Threshold VDDD/2. c_nonoverlap_min_ns: c2
* rising after c1 falling and back (the CMFB phases have no delayed copy: lag + non-overlap).
* Loads: the p lines drive a scnet instance (its switch gates, the DFB latch and the
* reference-select gates) plus 10 fF of wire each; the c lines 8 fF wire + 4 fF of CMFB gates.
* scnet's own logic runs on a separate VDDD source, so idd is the clock generator's alone
* (with the charge of the gates it drives).
.include ../ip/scnet.spice
.include ../ip/clkgen.spice
.include front.inc
* Supplies ramp from 0 V in 100 ns with PD and RST high and the transient starts there (uic): the
* operating point of clkgen + scnet is ill-conditioned at ss_cold (doc/failures.md).
Vddd  vddd  0 PWL(0 0 100n {vddd})
Vdddl vdddl 0 PWL(0 0 100n {vddd})
Vdda  vdda  0 PWL(0 0 100n {vdd})
* CLK: raw 4 MHz clock from 0.6 us, held high after 4.65 us (raw is high then), 50 ohm
Vraw  raw 0 pulse(0 {vddd} 600n 1n 1n 124n 250n)
Bclk  clks 0 v = time > 4.65u ? {vddd} : v(raw)
Rclk  clks clk 50
Cclk  clk 0 0.2p
Vpd   pds 0 pwl(0 {vddd} 700n {vddd} 701n 0 4700n 0 4701n {vddd})
Rpd   pds pd 50
Vrst  rsts 0 pwl(0 {vddd} 2100.5n {vddd} 2101.5n 0 4700n 0 4701n {vddd})
Rrst  rsts rst 50
Xdut  clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b vddd 0 clkgen
* wire loads of the phase bus: the top wiring's extracted load on each line, rounded up
* (build/layout/integrator_wired.spice)
Cw_p1   p1   0 13f
Cw_p1b  p1b  0 18f
Cw_p1d  p1d  0 30f
Cw_p1db p1db 0 25f
Cw_p2   p2   0 25f
Cw_p2b  p2b  0 17f
Cw_p2d  p2d  0 20f
Cw_p2db p2db 0 39f
* c lines: the top wiring's load and 4 fF of the CMFB's switch gates
Cc1     c1   0 53f
Cc1b    c1b  0 49f
Cc2     c2   0 30f
Cc2b    c2b  0 21f
* the switch network as the load of the p lines; its analog ports held by bench sources
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Vinp  inp  0 0.6
Vinn  inn  0 0.6
Vvp   vinp 0 0.75
Vvn   vinn 0 0.75
Vop   outp 0 0.6
Von   outn 0 0.6
Vdfb  dfbs 0 pulse(0 {vddd} 730n 1n 1n 249n 500n)
Rdfb  dfbs dfb 50
Xload inp inn vinp vinn outp outn vcmi vcmo vrefp vrefn dfb p1 p1b p1d p1db p2 p2b p2d p2db
+     rst vdda vdddl 0 scnet
* the DC solution at ss_cold (fA leakage, stacked gates) needs more than the default 100 iterations
.option itl1=1000
.csparam vh={vddd/2}
.control
set num_threads=1
save v(clk) v(p1) v(p1d) v(p2) v(p2d) v(c1) v(c2) v(p1b) v(p2b) v(p1db) v(p2db) i(Vddd)
tran 0.1n 5.6u uic
* ---- eight cycles: CLK rises at 2.35 us + n x 250 ns (starts p1), falls 125 ns later ----
let nomin = 1
let nomax = 0
let lagmin = 1
let lagmax = 0
let cnomin = 1
let n = 0
while n lt 8
  let tr = 2.35e-6 + n * 250e-9
  let tf = tr + 125e-9
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  let te = -1
  let tg = -1
  meas tran ta when v(p2)=$&vh fall=1 td=$&tr
  meas tran tb when v(p2d)=$&vh fall=1 td=$&tr
  meas tran tc when v(p1)=$&vh rise=1 td=$&tr
  meas tran td when v(p1)=$&vh fall=1 td=$&tf
  meas tran te when v(p1d)=$&vh fall=1 td=$&tf
  meas tran tg when v(p2)=$&vh rise=1 td=$&tf
  let tca = -1
  let tcb = -1
  let tcc = -1
  let tcd = -1
  meas tran tca when v(c2)=$&vh fall=1 td=$&tr
  meas tran tcb when v(c1)=$&vh rise=1 td=$&tr
  meas tran tcc when v(c1)=$&vh fall=1 td=$&tf
  meas tran tcd when v(c2)=$&vh rise=1 td=$&tf
  let gc1 = tcb - tca
  let gc2 = tcd - tcc
  if tca lt 0 or tcb lt 0 or tcc lt 0 or tcd lt 0
    echo "ERROR: a c phase edge is missing in cycle $&n"
    let gc1 = -1
  end
  let cnomin = cnomin lt gc1 ? cnomin : gc1
  let cnomin = cnomin lt gc2 ? cnomin : gc2
  let g1 = tc - tb
  let g2 = tg - te
  let l1 = te - td
  let l2 = tb - ta
  if ta lt 0 or tb lt 0 or tc lt 0 or td lt 0 or te lt 0 or tg lt 0
    echo "ERROR: a phase edge is missing in cycle $&n"
    let g1 = -1
  end
  let nomin = nomin lt g1 ? nomin : g1
  let nomin = nomin lt g2 ? nomin : g2
  let nomax = nomax gt g1 ? nomax : g1
  let nomax = nomax gt g2 ? nomax : g2
  let lagmin = lagmin lt l1 ? lagmin : l1
  let lagmin = lagmin lt l2 ? lagmin : l2
  let lagmax = lagmax gt l1 ? lagmax : l1
  let lagmax = lagmax gt l2 ? lagmax : l2
  let n = n + 1
end
let nonoverlap_min_ns = nomin * 1e9
let nonoverlap_max_ns = nomax * 1e9
let lag_min_ns = lagmin * 1e9
let lag_max_ns = lagmax * 1e9
let c_nonoverlap_min_ns = cnomin * 1e9
* ---- mean VDDD current over the same eight cycles ----
meas tran iact avg i(Vddd) from=2.35u to=4.35u
let idd_ua = -iact * 1e6
* ---- power-down, clock stopped low and high ----
meas tran ipdl avg i(Vddd) from=0.3u to=0.55u
meas tran ipdh avg i(Vddd) from=5.2u to=5.6u
let ipd_low_na = -ipdl * 1e9
let ipd_high_na = -ipdh * 1e9
let ipd_na = ipd_low_na gt ipd_high_na ? ipd_low_na : ipd_high_na
* ---- p pulses while rst is high with the clock running (0.7-2.1 us, 4.7-5.6 us), c pulses ----
let tt = time
let inrst = (tt gt 0.7e-6 and tt lt 2.1e-6) or (tt gt 4.7e-6)
let inc = tt gt 0.7e-6 and tt lt 2.1e-6
let w1 = v(p1) gt vh
let w2 = v(p2) gt vh
let wc = v(c1) gt vh
let np = length(tt)
* rising edges (sample above, previous below), counted where rst is high
let e1 = (w1[1,np-1] - w1[0,np-2]) * inrst[1,np-1]
let e2 = (w2[1,np-1] - w2[0,np-2]) * inrst[1,np-1]
let ec = (wc[1,np-1] - wc[0,np-2]) * inc[1,np-1]
let p_in_rst = mean(e1 gt 0.5) * (np - 1) + mean(e2 gt 0.5) * (np - 1)
let c_in_rst = mean(ec gt 0.5) * (np - 1)
wrdata clkgen_phases.txt v(clk) v(p1) v(p1d) v(p2) v(p2d)
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "lag_min_ns = $&lag_min_ns"
echo "lag_max_ns = $&lag_max_ns"
echo "c_nonoverlap_min_ns = $&c_nonoverlap_min_ns"
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
echo "ipd_low_na = $&ipd_low_na"
echo "ipd_high_na = $&ipd_high_na"
echo "p_in_rst = $&p_in_rst"
echo "c_in_rst = $&c_in_rst"
.endc
.end
