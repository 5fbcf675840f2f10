# Synthesis of the wake-up sequencer onto sg13g2_stdcell (typical Liberty, 1.20 V 25 C), flat.
# From the project's root: TMPDIR=/tmp yosys -q -c rtl/synth.tcl
# (abc stalls where TERM is unset and TMPDIR is long, hence TMPDIR=/tmp.)
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/rtl

# The kit's cells as black boxes with their pin directions, so that check and opt_merge see them.
read_liberty -lib $lib
read_slang rtl/wake_seq.sv
hierarchy -check -top wake_seq
synth -flatten -top wake_seq

# Flops first: the kit has reset flops only, so a flop that PD sets (rst_q) becomes a reset flop
# between two inverters; abc folds the one on D into the logic.
dfflibmap -liberty $lib
abc -liberty $lib
# abc leaves one PD inverter a flop and a buffer where a flop's D equals another's Q: share the
# inverter, and short each such buffer (insbuf below puts one back where an output port needs it).
opt_merge -share_all
proc sel {expr} { return [string trim [tee -q -s result.string select -list {*}$expr]] }
foreach buf [sel t:sg13g2_buf_1] {
    set a [sel "$buf %ci1:+\[A\] w:* %i"]
    set x [sel "$buf %co1:+\[X\] w:* %i"]
    delete $buf
    yosys cd wake_seq
    connect -nounset -set [lindex [split $x /] 1] [lindex [split $a /] 1]
    yosys cd
}
opt_clean -purge

# rst is to come straight from a flop: the inverter that dfflibmap left on rst_q's output is
# replaced by the Q_N output of the same flop (sg13g2_dfrbp_1 in place of sg13g2_dfrbpq_1; its
# Q_N is a stage inside the cell, so rst changes once per clock edge or PD edge, with no logic
# between it and the flop).
foreach port {rst ready} {
    set inv [sel "w:$port %ci1 t:sg13g2_inv_1 %i"]
    if {$inv eq ""} continue
    set ff [sel "w:$port %ci1 t:sg13g2_inv_1 %i %ci1 w:* %i w:$port %d %ci1 t:sg13g2_dfrbpq_1 %i"]
    if {[llength $ff] != 1} { error "output $port: an inverter that no single flop drives" }
    set ffname [lindex [split $ff /] 1]
    chtype -set sg13g2_dfrbp_1 $ff
    delete $inv
    yosys cd wake_seq
    connect -port $ffname Q_N $port
    yosys cd
}

# Constants as tie cells, one buffer where a net would feed an output port twice.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -noinit
tee -q -o build/rtl/wake_seq.stat stat -liberty $lib
write_verilog -noattr -noexpr build/rtl/wake_seq.v
