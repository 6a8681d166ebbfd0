// Six-state sequencer for the phase generator.
// The state is a three-bit Johnson count whose six codes each decode to one output s1 to s6, and the two
// codes outside the count, 010 and 101, decode to one output each, so no register value sets two outputs.
// The middle bit takes the majority of the low bit, itself and the inverted high bit, so that either
// illegal code loads a legal one at the count's next move. Reset asserts at once and is released
// through a two-flop synchroniser. With bw high each state lasts two clock periods (fS = 100 MHz).

module flarix_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic bw,
    output logic s1,
    output logic s2,
    output logic s3,
    output logic s4,
    output logic s5,
    output logic s6
);

    // Reset synchroniser.
    // The first flop takes rst_n as its data rather than a constant, which is equivalent while rst_n
    // is high and needs no tie cell in the transistor netlist.
    logic sync1_q;
    logic sync2_q;

    // Synchroniser clock, held high once reset is released
    // Its two flops then take no clock, which saves about a tenth of the generator's supply current at
    // ff_hot. sync2_q rises just after a rising edge of clk, while clk is high, and falls only with rst_n,
    // which clears both flops at once, so the gate never makes a rising edge of its own.
    logic sync_clk;

    assign sync_clk = clk | sync2_q;

    always_ff @(posedge sync_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1_q <= 1'b0;
            sync2_q <= 1'b0;
        end else begin
            sync1_q <= rst_n;
            sync2_q <= sync1_q;
        end
    end

    // Held for one extra clock
    // bw is read only at an edge that moves the count, so the state that edge begins lasts two clocks when
    // bw is high, and the edge that follows takes no bw at all. A change of bw never shortens or splits a
    // state. bw comes from a pin asynchronous to clk, but a Johnson step moves one bit, so an unsettled
    // hold_q can only give a state of one clock or two, never a code outside the count.
    logic hold_q;

    always_ff @(posedge clk or negedge sync2_q) begin
        if (!sync2_q) begin
            hold_q <= 1'b0;
        end else begin
            hold_q <= bw & ~hold_q;
        end
    end

    // Johnson count, s1 to s6 at 000, 001, 011, 111, 110, 100
    // The middle bit's majority term takes 010 to 111 and 101 to 000, and equals count_q[0] on the six
    // legal codes.
    logic [2:0] count_q;

    always_ff @(posedge clk or negedge sync2_q) begin
        if (!sync2_q) begin
            count_q <= 3'b000;
        end else if (!hold_q) begin
            count_q[0] <= ~count_q[2];
            count_q[1] <= (count_q[0] & count_q[1]) | (count_q[0] & ~count_q[2]) | (count_q[1] & ~count_q[2]);
            count_q[2] <= count_q[1];
        end
    end

    // Decode.
    // s1, s2, s4 and s5 match all three bits. s3 and s6 match two, as in a plain Johnson decode, and are the
    // only outputs that 010 and 101 set.
    assign s1 = ~count_q[2] & ~count_q[1] & ~count_q[0];
    assign s2 = ~count_q[2] & ~count_q[1] & count_q[0];
    assign s3 = ~count_q[2] & count_q[1];
    assign s4 = count_q[2] & count_q[1] & count_q[0];
    assign s5 = count_q[2] & count_q[1] & ~count_q[0];
    assign s6 = count_q[2] & ~count_q[1];

endmodule
