gain: OTA DC gain over differential outputs from -0.3 V to +0.3 V (row gain; review R8)
* The core (OTA + CMFB + vbcm replica) through its ports only, so that the deck runs the drawn
* core's extraction as it runs the schematic, on bias (IBIAS from a transistor source). The CMFB
* is held with c1 high (Cr away being refreshed, Cc on the outputs) and rst low; its vcmfb pin is
* joined to vcmg as in the integrator, so Cc loads the outputs as in the circuit, and the DC model
* of the refresh (tb_cmdc, bench) sets that node's DC from the outputs and vbcm (the core's own
* replica, on ibcm). The differential output is set by a DC-only feedback loop (bench): the
* inputs get vid = vt - vod through 1 Gohm and 1 F, closed at DC, open at 10 Hz, so at each
* target vt the operating point has vod ~ vt, and the open-loop gain there is vod/vid of an AC
* test at 10 Hz. Loads: 2 pF a side; inputs through 200 ohm at 0.75 V CM.
* Printed: min_db (lowest gain over vod = -0.3..+0.3 V), db_0 (at vod = 0), vcm_0 / vcm_hi /
* vcm_lo (output CM in V at vod = 0, +0.3, -0.3 V) and vod_hi / vod_lo (the end points reached).
* bias: a cell of signoff/integrator.toml, which drops this copy; a bench fixture from its schematic
* in signoff/core.toml, which judges the core alone.
.include ../ip/bias.spice
.include cmdc.inc
.include front.inc
Vdda  vdda 0 {vdd}
Vsib  vsib 0 {vdd}
Xib   ibias vsib tb_ibias
Xpd   pd 0 tb_pd
Xbias ibias pd vbn vbcn vbcp ibcm vdda 0 bias
Vcmo  vcmo 0 0.6
Vc1   c1 0 {vdd}
Vc1b  c1b 0 0
Vc2   c2 0 0
Vc2b  c2b 0 {vdd}
Vrst  rst 0 0
X1    inp inn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vdda 0 core
Xcm   outp outn vcmfb vcmo ibcm tb_cmdc
Clp   outp 0 2p
Cln   outn 0 2p
* DC-only servo (bench)
Vt    vt 0 0
Bf    f 0 V = v(vt) - v(outp) + v(outn)
Rf    f g 1G
Cf    g 0 1
Bip   inpx 0 V = 0.75 + 0.5*v(g)
Bin   innx 0 V = 0.75 - 0.5*v(g)
Vacp  inpy inpx dc 0 ac 0.5
Vacn  inny innx dc 0 ac 0.5 180
Rsp   inpy inp 200
Rsn   inny inn 200
.control
set num_threads=1
set mindb = 1000
set dbmid = 0
foreach vt -0.301 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.301
  alter vt dc = $vt
  op
  let vcm = (v(outp) + v(outn))/2
  let vod = v(outp) - v(outn)
  ac lin 1 10 10
  let gdb = db(abs((v(outp) - v(outn))/(v(inp) - v(inn))))
  let g0 = gdb
  echo "point: vod $&op.vod vcm $&op.vcm gain_db $&g0"
  if g0 < $mindb
    set mindb = $&g0
  end
  if $vt = 0
    set dbmid = $&g0
    set vcm0 = $&op.vcm
  end
  if $vt = 0.301
    set vcmhi = $&op.vcm
    set vodhi = $&op.vod
  end
  if $vt = -0.301
    set vcmlo = $&op.vcm
    set vodlo = $&op.vod
  end
  destroy all
end
echo "min_db = $mindb"
echo "db_0 = $dbmid"
echo "vcm_0 = $vcm0"
echo "vcm_hi = $vcmhi"
echo "vcm_lo = $vcmlo"
echo "vod_hi = $vodhi"
echo "vod_lo = $vodlo"
.endc
.end
