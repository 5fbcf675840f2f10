ron: switch time constants of scnet through its ports, with their capacitors
* Each switch's R is the integral of the voltage across it over the integral of its own port
* current after a 5 mV step, and its C the charge that the step moved: the integrals hold for any
* waveform, so the extracted plates count whatever the time step (doc/scnet.md).
.include ../ip/scnet.spice
.include stim/ron.inc
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}
Xdut  inp inn vinp vinn outp outn vcmi vcmo vrefp vrefn dfb p1 p1b p1d p1db p2 p2b p2d p2db rst
+     vdda vddd 0 scnet
.control
set num_threads=1
save v(inp) v(inn) v(vinp) v(vinn) v(outp) v(outn) v(vcmi) v(vcmo) v(vrefp) v(vrefn)
+ v(xdut.spp) v(xdut.spn) v(xdut.tpp) v(xdut.tpn) v(xdut.lxp) v(xdut.lxn)
+ i(Vinp) i(Vinn) i(Vvinp) i(Vvinn) i(Voutp) i(Voutn) i(Vvcmi) i(Vvcmo) i(Vvrefp) i(Vvrefn)
tran 0.1n $&t_stop 0 0.2n

* VOLTAGE ACROSS, SWITCH CURRENT, CHARGE OF ITS CAPACITOR
let va_tout_p = v(outp) - v(vcmo)
let ia_tout_p = i(Vvcmo)
let va_tout_n = v(outn) - v(vcmo)
let ia_tout_n = i(Vvcmo)
let va_tin_n = v(vinn) - v(vcmi)
let ia_tin_n = i(Vvcmi)
let va_tin_p = v(vinp) - v(vcmi)
let ia_tin_p = i(Vvcmi)
let va_in_p = v(inp) - v(xdut.spp)
let ia_in_p = -i(Vinp)
let va_in_n = v(inn) - v(xdut.spn)
let ia_in_n = -i(Vinn)
let va_cm_p = v(xdut.tpp) - v(vcmi)
let ia_cm_p = i(Vvcmi)
let va_cm_n = v(xdut.tpn) - v(vcmi)
let ia_cm_n = i(Vvcmi)
let va_lx_p = v(xdut.lxp) - v(vcmi)
let ia_lx_p = i(Vvcmi)
let va_lx_n = v(xdut.lxn) - v(vcmi)
let ia_lx_n = i(Vvcmi)
let va_rp_p = v(vrefp) - v(xdut.spp)
let ia_rp_p = -i(Vvrefp)
let va_rn_n = v(vrefn) - v(xdut.spn)
let ia_rn_n = -i(Vvrefn)
let va_rn_p = v(vrefn) - v(xdut.spp)
let ia_rn_p = -i(Vvrefn)
let va_rp_n = v(vrefp) - v(xdut.spn)
let ia_rp_n = -i(Vvrefp)
let va_sum_p = v(xdut.tpp) - v(vinn)
let ia_sum_p = i(Vvinn)
let va_sum_n = v(xdut.tpn) - v(vinp)
let ia_sum_n = i(Vvinp)
foreach m tout_p tout_n tin_n tin_p in_p in_n cm_p cm_n lx_p lx_n rp_p rn_n rn_p rp_n sum_p sum_n
  let ic_{$m} = ia_{$m}
  let cfix_{$m} = 0
end
* the voltage of each switch's node, for the table of windows
let lv_tout_p = v(vcmo)
let lv_tout_n = v(vcmo)
let lv_in_p = v(inp)
let lv_in_n = v(inn)
let lv_rp_p = v(vrefp)
let lv_rp_n = v(vrefp)
let lv_rn_p = v(vrefn)
let lv_rn_n = v(vrefn)
let lv_sum_p = v(vinn)
let lv_sum_n = v(vinp)
foreach m tin_n tin_p cm_p cm_n lx_p lx_n
  let lv_{$m} = v(vcmi)
end
* the ties' nodes, stepped with every switch on them open
let ic_cout_p = -i(Voutp)
let ic_cout_n = -i(Voutn)
let ic_cin_n = -i(Vvinn)
let ic_cin_p = -i(Vvinp)
let dv = const.dv
let tm = const.t_meas
foreach m cout_p cout_n cin_n cin_p
  let ts = const.t_first + const.{$m}_k0 * const.t_window
  let tb = ts - 0.5n
  let te = ts + tm
  meas tran ic0 find ic_{$m} at=$&tb
  meas tran qc integ ic_{$m} from=$&ts to=$&te
  let c_{$m} = (qc - ic0 * tm) / dv
end
let cfix_tout_p = c_cout_p
let cfix_tout_n = c_cout_n
let cfix_tin_n = c_cin_n
let cfix_tin_p = c_cin_p

* EACH SWITCH, WORST WINDOW
* a resistance or capacitance that is not positive leaves tau_max_ns unprinted
let bad = 0
foreach m tout_p tout_n tin_n tin_p in_p in_n cm_p cm_n lx_p lx_n rp_p rn_n rn_p rp_n sum_p sum_n
  let tau_{$m} = 0
  let r_{$m} = 0
  let c_{$m} = 0
  let tk_{$m} = vector(100) * 0
  let n = const.{$m}_n
  let i = 0
  while i lt n
    set ii = "$&i"
    let k = const.{$m}_k{$ii}
    let ts = const.t_first + k * const.t_window
    let tb = ts - 0.5n
    let te = ts + tm
    meas tran lv find lv_{$m} at=$&tb
    meas tran va0 find va_{$m} at=$&tb
    meas tran ia0 find ia_{$m} at=$&tb
    meas tran ic0 find ic_{$m} at=$&tb
    meas tran vint integ va_{$m} from=$&ts to=$&te
    meas tran qa integ ia_{$m} from=$&ts to=$&te
    meas tran qc integ ic_{$m} from=$&ts to=$&te
    let r = (vint - va0 * tm) / (qa - ia0 * tm)
    let c = cfix_{$m} gt 0 ? cfix_{$m} : (qc - ic0 * tm) / dv
    let bad = bad + (r le 0) + (c le 0)
    let tau = r * c
    echo "window {$m} $&lv $&r $&c"
    let tk_{$m}[$&k] = tau
    let worse = tau gt tau_{$m}
    let tau_{$m} = worse ? tau : tau_{$m}
    let r_{$m} = worse ? r : r_{$m}
    let c_{$m} = worse ? c : c_{$m}
    let i = i + 1
  end
end

* FIGURES: each kind of switch, the worse side. tau_max_ns is the row's: every switch that
* samples, transfers or resets charge; the Cx plate's switch (lx) is printed beside it.
foreach m in cm lx rp rn sum tout tin
  let tau_{$m}_ns = 1e9 * (tau_{$m}_p gt tau_{$m}_n ? tau_{$m}_p : tau_{$m}_n)
  let r_{$m}_ohm = tau_{$m}_p gt tau_{$m}_n ? r_{$m}_p : r_{$m}_n
  let c_{$m}_pf = 1e12 * (tau_{$m}_p gt tau_{$m}_n ? c_{$m}_p : c_{$m}_n)
  let x = tau_{$m}_ns
  echo "tau_{$m}_ns = $&x"
  let x = r_{$m}_ohm
  echo "r_{$m}_ohm = $&x"
  let x = c_{$m}_pf
  echo "c_{$m}_pf = $&x"
end
let tau_max_ns = 0
foreach m in cm rp rn sum tout tin
  let tau_max_ns = tau_max_ns gt tau_{$m}_ns ? tau_max_ns : tau_{$m}_ns
end
* the loops: both switches of a phase in series, window by window
let lp1 = vecmax(tk_in_p + tk_cm_p) gt vecmax(tk_in_n + tk_cm_n) ? vecmax(tk_in_p + tk_cm_p) : vecmax(tk_in_n + tk_cm_n)
let l2p = vecmax(tk_rp_p + tk_rn_p + tk_sum_p)
let l2n = vecmax(tk_rp_n + tk_rn_n + tk_sum_n)
let tau_p1_loop_ns = 1e9 * lp1
let tau_p2_loop_ns = 1e9 * (l2p gt l2n ? l2p : l2n)
echo "tau_p1_loop_ns = $&tau_p1_loop_ns"
echo "tau_p2_loop_ns = $&tau_p2_loop_ns"

* SUMMING NODE: Cs, Ci and its parasitic, the feedback factor
let qs_p = i(Vvrefp)
let qi_p = i(Voutp)
let qt_p = -i(Vvinn)
let qs_n = i(Vvrefn)
let qi_n = i(Voutn)
let qt_n = -i(Vvinp)
foreach sd p n
  let ts = const.t_first + const.cap_{$sd}_k0 * const.t_window
  let tb = ts - 0.5n
  let te = ts + tm
  foreach q qs qi qt
    meas tran x0 find {$q}_{$sd} at=$&tb
    meas tran xi integ {$q}_{$sd} from=$&ts to=$&te
    let {$q}_{$sd}_c = (xi - x0 * tm) / dv
  end
  let cs_{$sd}_pf = 1e12 * qs_{$sd}_c
  let ci_{$sd}_pf = 1e12 * qi_{$sd}_c
  let cp_{$sd}_ff = 1e15 * (qt_{$sd}_c - qs_{$sd}_c - qi_{$sd}_c)
  let cs_ci_{$sd} = qs_{$sd}_c / qi_{$sd}_c
  let beta_{$sd} = qi_{$sd}_c / qt_{$sd}_c
  let bad = bad + (qs_{$sd}_c le 0) + (qi_{$sd}_c le 0) + (cp_{$sd}_ff le 0)
end
foreach f cs_p_pf cs_n_pf ci_p_pf ci_n_pf cs_ci_p cs_ci_n cp_p_ff cp_n_ff beta_p beta_n
  let x = {$f}
  echo "$f = $&x"
end

if bad eq 0
  echo "tau_max_ns = $&tau_max_ns"
else
  echo "ron: $&bad resistances or capacitances not positive: no tau_max_ns"
end
.endc
.end
