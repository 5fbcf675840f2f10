// Wake-up sequencer of the integrator (architecture, section Blocks: the paragraph on the
// sequencer). PD = 1 resets it at once, with no clock needed: rst = 1, ready = 0. The release of
// PD passes a two-flop synchroniser and is then counted, so that rst falls on a rising CLK edge
// (the start of a p1, CLK high) at the 4th rising edge after PD falls, or the 5th when PD falls
// inside the first flop's recovery window: 0.75-1.25 us at 4 MHz, after the bias has settled
// (0.5 us). READY rises on the next rising edge, at the end of the first integrate phase (p2).
// Neither output can glitch: READY is one flop's Q; rst is one flop's Q through one inverter (the
// kit's plain flops reset to 0 only, so synthesis keeps NOT rst in a reset flop and inverts its Q),
// and a one-input gate makes one transition for each of its input's, with no other input to race.
module wake_seq (
    input  logic clk,   // 4 MHz, p1 while high
    input  logic pd,    // 1 = power-down, asynchronous
    output logic rst,   // 1 = reset ties on, p-phases held low
    output logic ready  // 1 = integrate phases are valid
);
    // Rising edges from the synchronised release (2nd edge) to the fall of rst (4th edge).
    localparam int unsigned WAIT = 2;
    localparam int unsigned CW = (WAIT > 2) ? $clog2(WAIT) : 1;

    logic [1:0]    sync_q;   // release synchroniser: sync_q[0] may go metastable, sync_q[1] not
    logic [CW-1:0] cnt_q;    // edges counted since the synchronised release
    logic          rst_q;    // set by PD, cleared once the count is reached
    logic          ready_q;  // follows rst_q's fall one edge later

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync_q  <= '0;
            cnt_q   <= '0;
            rst_q   <= 1'b1;
            ready_q <= 1'b0;
        end else begin
            sync_q <= {sync_q[0], 1'b1};
            if (sync_q[1] && rst_q) begin
                cnt_q <= cnt_q + 1'b1;
                if (cnt_q == CW'(WAIT - 1)) rst_q <= 1'b0;
            end
            ready_q <= ~rst_q;
        end
    end

    assign rst   = rst_q;
    assign ready = ready_q;
endmodule
