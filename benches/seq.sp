seq: the wake-up sequencer's gate netlist at transistor level (sg13g2_stdcell)
* CLK at 4 MHz from 50 ohm with 1 ns edges; PD falls at 130 ns, rises at 2.56 us (in a p1, with the
* clock running), falls again at 3.4 us, in mid-p1. Prints, for each wake-up, the
* time from PD falling to rst falling and to READY rising in clock periods counted from the first
* rising edge after PD falls (rst on edge 4 or 5, READY one edge later), and how soon after PD
* rises rst is high and READY low (asynchronous).
.include ../build/rtl/wake_seq.spice
* This logic-only deck loosens reltol to ngspice's default: with gear and reltol=1e-4 the kit's
* reset flops stall ngspice (timestep too small at CLK) when RESET_B rises within a 1 ns edge while
* CLK is high; trap, a 5 ns PD edge or reltol=1e-3 each run through it (doc/failures.md).
.option reltol=1e-3
Vddd  vddd 0 {vddd}
Vclk  clk_s 0 PULSE(0 {vddd} 100n 1n 1n 124n 250n)
Rclk  clk_s clk 50
Cclk  clk 0 0.2p
Vpd   pd_s 0 PWL(0 {vddd} 130n {vddd} 131n 0 2560n 0 2561n {vddd} 3400n {vddd} 3401n 0)
Rpd   pd_s pd 50
Cpd   pd 0 0.2p
Xseq  clk pd rst ready vddd 0 wake_seq
Crst  rst 0 12f
Crdy  ready 0 10f
.control
set num_threads=1
tran 0.2n 5.2u
meas tran tr1 when v(rst)=0.5 fall=1
meas tran ty1 when v(ready)=0.5 rise=1
meas tran tp when v(pd)=0.5 rise=1
meas tran tr_pd when v(rst)=0.5 rise=1 from=2.5u
meas tran ty_pd when v(ready)=0.5 fall=1
meas tran tr2 when v(rst)=0.5 fall=2
meas tran ty2 when v(ready)=0.5 rise=2
* first rising edges after PD falls: 350 ns (first wake-up), 3600 ns (second)
let rst_edge_1 = (tr1 - 350n) / 250n
let ready_edge_1 = (ty1 - 350n) / 250n
let rst_edge_2 = (tr2 - 3600n) / 250n
let ready_edge_2 = (ty2 - 3600n) / 250n
let rst_after_pd_ns = (tr_pd - tp) * 1e9
let ready_after_pd_ns = (ty_pd - tp) * 1e9
print rst_edge_1 ready_edge_1 rst_edge_2 ready_edge_2 rst_after_pd_ns ready_after_pd_ns
.endc
.end
