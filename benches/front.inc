* Bench fixture shared by the whole-circuit decks (bench, not IP; architecture, section Benches).
* tb_refs: VCMI, VCMO, VREFP, VREFN from ideal bench sources through 100 ohm, 10 pF decoupling.
* vrp/vrn: the DAC references, 0.9/0.3 V (the 0.6 V settling step) unless a deck sets the working
* levels 0.71/0.49 V of the second-order loop (model/loop2.py).
.subckt tb_refs vcmi vcmo vrefp vrefn vss vrp=0.9 vrn=0.3
Vcmi  cmi_s vss 0.75
Vcmo  cmo_s vss 0.6
Vrp   rp_s  vss {vrp}
Vrn   rn_s  vss {vrn}
Rcmi  cmi_s vcmi  100
Rcmo  cmo_s vcmo  100
Rrp   rp_s  vrefp 100
Rrn   rn_s  vrefn 100
Ccmi  vcmi  vss 10p
Ccmo  vcmo  vss 10p
Crp   vrefp vss 10p
Crn   vrefn vss 10p
.ends tb_refs

* tb_ibias: IBIAS from a transistor current source on its own bench VDDA-level supply: a PMOS
* mirror (long devices, output resistance >> the bias diode's) fed by an ideal 10 uA.
.subckt tb_ibias ibias vsup
Iref  g 0 10u
XMd   g g vsup vsup sg13_lv_pmos w=4u l=2u
XMo   ibias g vsup vsup sg13_lv_pmos w=4u l=2u
.ends tb_ibias

* tb_next: one side of the next stage: a TG that samples the output onto 2 pF of cap_cmim in p2
* (ns2), whose far plate sits at the next stage's input common mode; in p1 (ns1) the near plate
* is reset to 0.6 V, so each p2 draws the charge of a real next stage.
.subckt tb_next out ns2 ns2b ns1 ns1b vsup vss
XN2  out ns2  a vss  sg13_lv_nmos w=4u l=0.3u
XP2  out ns2b a vsup sg13_lv_pmos w=8u l=0.3u
XN1  a   ns1  r vss  sg13_lv_nmos w=2u l=0.3u
XP1  a   ns1b r vsup sg13_lv_pmos w=4u l=0.3u
XC   a   far cap_cmim w=36.4u l=36.4u
Vfar far vss 0.75
Vr   r   vss 0.6
Cbp  a   vss 40f
.ends tb_next
