// Six-state one-hot sequencer for the phase generator.
// The state is a shift register s1 to s6 that moves one place per rising clk edge, and s1 is loaded
// only when s1 to s5 are all low, so the hot bit nearest s1 reaches s6 alone and any illegal state
// clears within five clocks. Reset asserts at once and is released through a two-flop synchroniser.

module flarix_seq (
    input  logic clk,
    input  logic rst_n,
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1_q <= 1'b0;
            sync2_q <= 1'b0;
        end else begin
            sync1_q <= rst_n;
            sync2_q <= sync1_q;
        end
    end

    // State ring
    logic [6:1] state_q;

    always_ff @(posedge clk or negedge sync2_q) begin
        if (!sync2_q) begin
            state_q <= 6'b000001;
        end else begin
            state_q <= {state_q[5:1], ~|state_q[5:1]};
        end
    end

    assign s1 = state_q[1];
    assign s2 = state_q[2];
    assign s3 = state_q[3];
    assign s4 = state_q[4];
    assign s5 = state_q[5];
    assign s6 = state_q[6];

endmodule
