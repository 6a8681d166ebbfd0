// Self-checking testbench of the phase sequencer, for the RTL or the synthesised gate netlist (GATES)
`timescale 1ns / 1ps

module flarix_seq_bench;

    localparam real PERIOD = 5.0;
    // Sample point after each rising edge, past the kit models' unit delays and before the falling edge
    localparam real SETTLE = 1.5;
    localparam int ROTATION_CLOCKS = 1000;
    localparam int RECOVERY_LIMIT = 6;
    localparam int ORDER_CLOCKS = 12;
    localparam int SYNC_CLOCKS = 2;
    localparam int WATCHDOG_CLOCKS = 20000;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'bx;
    wire s1, s2, s3, s4, s5, s6;
    wire [6:1] state = {s6, s5, s4, s3, s2, s1};

    int checks = 0;
    int failures = 0;
    int rotations = 0;
    int illegal_states = 0;
    int recovery_worst = 0;
    logic [6:1] deposit = 6'b0;

    flarix_seq dut (.clk(clk), .rst_n(rst_n), .s1(s1), .s2(s2), .s3(s3), .s4(s4), .s5(s5), .s6(s6));

    // Clock, stopped low while clock_on is low
    always begin
        #(PERIOD / 2);
        if (clock_on || clk) clk = ~clk;
    end

    initial begin
        #(PERIOD * WATCHDOG_CLOCKS);
        $display("bench stopped by its watchdog after %0d clocks", WATCHDOG_CLOCKS);
        $fatal(1);
    end

    function automatic bit one_hot(logic [6:1] value);
        return (^value !== 1'bx) && value != 6'b0 && (value & (value - 6'd1)) == 6'b0;
    endfunction

    function automatic logic [6:1] successor(logic [6:1] value);
        return {value[5:1], value[6]};
    endfunction

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 30) $display("fail at %0t ps: %s (state %b)", $realtime, what, state);
        end
    endtask

    task automatic next_edge;
        @(posedge clk);
        #(SETTLE);
    endtask

    // Released mid-cycle, the ring must hold s1 for the synchroniser's clocks and then move to s2.
    task automatic release_and_count(string what);
        int held;
        held = 0;
        rst_n = 1'b1;
        repeat (SYNC_CLOCKS + 3) begin
            next_edge;
            if (state != 6'b000001) break;
            held++;
        end
        check(held == SYNC_CLOCKS, $sformatf("%s: s1 held for %0d clocks after release, not %0d", what, held, SYNC_CLOCKS));
        check(state == 6'b000010, $sformatf("%s: the first move after release is not to s2", what));
    endtask

    task automatic wait_for_state(logic [6:1] wanted);
        repeat (8) begin
            if (state == wanted) return;
            next_edge;
        end
        check(0, $sformatf("state %b not reached", wanted));
    endtask

    // Deposit an illegal state between edges, then take the next edge.
    // The RTL keeps a released variable's forced value until the next edge assigns it. In the gate netlist
    // the flops' outputs are held through the edge, so that the flops take their inputs from the deposited
    // state, and released once they have switched.
    task automatic deposit_and_step(logic [6:1] value);
        @(negedge clk);
        #0.5;
        deposit = value;
`ifdef GATES
        force {dut.s6, dut.s5, dut.s4, dut.s3, dut.s2, dut.s1} = deposit;
        #0.1;
        check(state === value, $sformatf("state %b not deposited", value));
        @(posedge clk);
        #1.0;
        release {dut.s6, dut.s5, dut.s4, dut.s3, dut.s2, dut.s1};
        #(SETTLE - 1.0);
`else
        force dut.state_q = deposit;
        #0.1;
        release dut.state_q;
        check(state === value, $sformatf("state %b not deposited", value));
        next_edge;
`endif
    endtask

    // Reset at power-up and rotation
    task automatic run_rotation;
        logic [6:1] previous;
        #0.5;
        rst_n = 1'b0;
        repeat (3) next_edge;
        check(state == 6'b000001, "s1 not set while reset is held at power-up");
        @(negedge clk);
        #0.7;
        release_and_count("power-up reset");
        for (int clock = 0; clock < ROTATION_CLOCKS; clock++) begin
            previous = state;
            next_edge;
            check(one_hot(state) && state == successor(previous), $sformatf("rotation clock %0d: %b does not follow %b", clock, state, previous));
            if (state == 6'b000001) rotations++;
        end
    endtask

    // Asserted with the clock stopped, reset must set s1 from each state with no edge.
    task automatic run_asynchronous_reset;
        for (int place = 1; place <= 6; place++) begin
            logic [6:1] wanted;
            wanted = 6'b1 << (place - 1);
            wait_for_state(wanted);
            clock_on = 1'b0;
            #(2 * PERIOD);
            check(state == wanted, $sformatf("s%0d lost while the clock is stopped", place));
            rst_n = 1'b0;
            #2.0;
            check(state == 6'b000001, $sformatf("reset from s%0d did not set s1 without a clock", place));
            #(2 * PERIOD);
            check(state == 6'b000001, $sformatf("s1 not held in reset from s%0d", place));
            clock_on = 1'b1;
            repeat (4) begin
                next_edge;
                check(state == 6'b000001, $sformatf("s1 not held with the clock running in reset from s%0d", place));
            end
            @(negedge clk);
            #(0.4 * place);
            release_and_count($sformatf("release after reset from s%0d", place));
        end
    endtask

    // Pulses shorter than a clock, between edges and across one
    task automatic run_short_reset(real offset, real width, logic [6:1] wanted, string what);
        wait_for_state(wanted);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #(width / 2);
        check(state == 6'b000001, $sformatf("%s: s1 not set within the pulse", what));
        #(width / 2);
        release_and_count(what);
    endtask

    // Every illegal state must clear to a legal one that rotates in order.
    task automatic run_illegal_states;
        logic [6:1] previous;
        for (int code = 0; code < 64; code++) begin
            logic [6:1] value;
            int clocks;
            value = code[5:0];
            if (one_hot(value)) continue;
            illegal_states++;
            deposit_and_step(value);
            check(state[6:2] === value[5:1], $sformatf("from %b the ring did not move one place", value));
            clocks = 1;
            while (!one_hot(state) && clocks < RECOVERY_LIMIT + 1) begin
                next_edge;
                clocks++;
            end
            check(one_hot(state) && clocks <= RECOVERY_LIMIT, $sformatf("from %b no legal state within %0d clocks", value, RECOVERY_LIMIT));
            if (clocks > recovery_worst) recovery_worst = clocks;
            for (int clock = 0; clock < ORDER_CLOCKS; clock++) begin
                previous = state;
                next_edge;
                check(one_hot(state) && state == successor(previous), $sformatf("after recovery from %b: %b does not follow %b", value, state, previous));
            end
        end
        check(illegal_states == 58, $sformatf("%0d illegal states visited, not 58", illegal_states));
    endtask

    initial begin
        run_rotation;
        run_asynchronous_reset;
        run_short_reset(0.5, 1.5, 6'b000100, "1.5 ns pulse between edges");
        run_short_reset(0.5, 4.0, 6'b100000, "4 ns pulse between edges");
        run_short_reset(4.0, 2.0, 6'b010000, "2 ns pulse across an edge");
        run_illegal_states;

        $display("rotations = %0d", rotations);
        $display("illegal_states = %0d", illegal_states);
        $display("recovery_worst_clocks = %0d", recovery_worst);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
