// Reset test of the phase sequencer from power-up, for the RTL or the synthesised gate netlist (GATES)
`timescale 1ns / 1ps

module flarix_seq_reset;

    // Each channel powers up its own three parts, with bw tied from the start.
    flarix_seq_reset_parts #(.BW(1'b0)) channel_2mhz ();
    flarix_seq_reset_parts #(.BW(1'b1)) channel_1mhz ();

    initial begin
        wait (channel_2mhz.parts_done == 3 && channel_1mhz.parts_done == 3);
        $display("powerup_unknowns = %0d", channel_2mhz.powerup_unknowns + channel_1mhz.powerup_unknowns);
        $display("reset_samples = %0d", channel_2mhz.samples + channel_1mhz.samples);
        $display("reset_unknowns = %0d", channel_2mhz.unknowns + channel_1mhz.unknowns);
        $finish;
    end

    initial begin
        #(5.0 * 1000);
        $display("reset test stopped by its watchdog after 1000 clocks");
        $fatal(1);
    end

endmodule

module flarix_seq_reset_parts #(parameter logic BW = 1'b0);

    localparam real PERIOD = 5.0;
    localparam int CHECKED_CLOCKS = 60;

    // Every register starts unknown, as the simulator leaves it. Three parts power up side by side:
    // reset low from the start of the supply ramp (held, whose rst_n is unknown until then), a reset
    // pulse after some clocks with rst_n high from power-up (pulsed), and reset with the clock stopped
    // (stopped), which must clear the unknowns with no edge.
    logic clk = 1'b0;
    logic stopped_clk = 1'b0;
    logic stopped_clock_on = 1'b0;
    logic held_rst_n = 1'bx;
    logic pulsed_rst_n = 1'b1;
    logic stopped_rst_n = 1'b1;
    wire [6:1] held_state, pulsed_state, stopped_state;

    int samples = 0;
    int unknowns = 0;
    int powerup_unknowns = 0;
    int parts_done = 0;

    wire bw = BW;

    flarix_seq held (.clk(clk), .rst_n(held_rst_n), .bw(bw), .s1(held_state[1]), .s2(held_state[2]), .s3(held_state[3]),
                     .s4(held_state[4]), .s5(held_state[5]), .s6(held_state[6]));
    flarix_seq pulsed (.clk(clk), .rst_n(pulsed_rst_n), .bw(bw), .s1(pulsed_state[1]), .s2(pulsed_state[2]), .s3(pulsed_state[3]),
                       .s4(pulsed_state[4]), .s5(pulsed_state[5]), .s6(pulsed_state[6]));
    flarix_seq stopped (.clk(stopped_clk), .rst_n(stopped_rst_n), .bw(bw), .s1(stopped_state[1]), .s2(stopped_state[2]),
                        .s3(stopped_state[3]), .s4(stopped_state[4]), .s5(stopped_state[5]), .s6(stopped_state[6]));

    always #(PERIOD / 2) clk = ~clk;

    always begin
        #(PERIOD / 2);
        if (stopped_clock_on || stopped_clk) stopped_clk = ~stopped_clk;
    end

    typedef enum int {HELD, PULSED, STOPPED} part_t;

    function automatic logic [6:1] state_of(part_t part);
        case (part)
            HELD: return held_state;
            PULSED: return pulsed_state;
            default: return stopped_state;
        endcase
    endfunction

    // Each output that is not 0 or 1 counts once per sample.
    task automatic sample(part_t part);
        logic [6:1] state;
        state = state_of(part);
        for (int bit_index = 1; bit_index <= 6; bit_index++) begin
            samples++;
            if (state[bit_index] !== 1'b0 && state[bit_index] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 30) $display("unknown at %0t ps: bw %b %s s%0d = %b", $realtime, BW, part.name(), bit_index, state[bit_index]);
            end
        end
    endtask

    // Twice a clock, between the edges, for the checked clocks
    task automatic watch(part_t part);
        repeat (CHECKED_CLOCKS) begin
            #(PERIOD / 2);
            sample(part);
            #(PERIOD / 2);
            sample(part);
        end
    endtask

    initial begin
        #0.5;
        held_rst_n = 1'b0;
        #(4 * PERIOD);
        sample(HELD);
        held_rst_n = 1'b1;
        watch(HELD);
        parts_done++;
    end

    // Unknown before its reset, or the test starts from no unknown at all
    initial begin
        #(6 * PERIOD + 0.5);
        for (int bit_index = 1; bit_index <= 6; bit_index++)
            if (pulsed_state[bit_index] !== 1'b0 && pulsed_state[bit_index] !== 1'b1) powerup_unknowns++;
        #0.5;
        pulsed_rst_n = 1'b0;
        #1.5;
        pulsed_rst_n = 1'b1;
        #0.5;
        sample(PULSED);
        watch(PULSED);
        parts_done++;
    end

    initial begin
        #(2 * PERIOD);
        stopped_rst_n = 1'b0;
        #(2 * PERIOD);
        sample(STOPPED);
        stopped_rst_n = 1'b1;
        #(PERIOD);
        sample(STOPPED);
        stopped_clock_on = 1'b1;
        watch(STOPPED);
        parts_done++;
    end

endmodule
