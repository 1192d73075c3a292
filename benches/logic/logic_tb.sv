//------------------------------------------------------------------------------
// logic_tb.sv  Self-checking testbench of ctrl and the clock path
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module logic_tb;

    //--------------------------------------------------------------------------
    // Timing
    //--------------------------------------------------------------------------

    localparam int MASTER_PS   = 500;                    // clk8 at 2 GHz, fs = 250 MHz
    localparam int WAIT_CYCLES = 16;
    localparam int FIRST_EDGE  = 4;                      // master edges to the first Q3 edge
    localparam int READY_EDGE  = FIRST_EDGE + 8 * (WAIT_CYCLES - 1);
    localparam int SETTLE_PS   = MASTER_PS / 10;
    localparam int REPORT_MOST = 20;

    //--------------------------------------------------------------------------
    // Circuit
    //--------------------------------------------------------------------------

    `MACRO_MODEL_INSTANCE
    time_limit #(.LIMIT_PS(200 * 1000 * 1000), .NAME("logic")) limit ();

    logic clock_on;

    // Stopping the clock holds clk8 low
    initial begin
        clk8 = 1'b0;
        forever begin
            #(MASTER_PS / 2);
            clk8 = clock_on ? ~clk8 : 1'b0;
        end
    end

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------

    int failures;
    int checks;
    logic checking;

    task automatic check(input logic good, input string what);
        checks++;
        if (good !== 1'b1) begin
            failures++;
            if (failures <= REPORT_MOST)
                $display("logic: failed at %0t ps: %s", $time, what);
        end
    endtask

    task automatic check_bypassed(input string what);
        check(bypass === 1'b1, {what, ": bypass high"});
        check(ready === 1'b0, {what, ": ready low"});
        check(switch_on === 8'hff, {what, ": every switch on"});
    endtask

    // Position of the one high bit, -1 for none and 99 for several
    function automatic int one_hot_index(input logic [7:0] bits);
        int index = -1;
        for (int i = 0; i < 8; i++)
            if (bits[i] === 1'b1)
                index = (index < 0) ? i : 99;
        return index;
    endfunction

    // Reference count of Q3 edges since the last release
    logic released;
    int   q3_edges;

    assign released = rst_n & enable;

    always @(posedge q3 or negedge released) begin
        if (released !== 1'b1)
            q3_edges = 0;
        else
            q3_edges++;
    end

    // Mid-cycle check against the reference, and the order of the switches
    int last_index = -1;

    always @(negedge clk8) begin
        logic expect_ready;
        int   index;
        if (checking) begin
            expect_ready = (released === 1'b1) && (q3_edges >= WAIT_CYCLES);
            check(ready === expect_ready, "ready against the reference count");
            check(bypass === ~expect_ready, "bypass against the reference count");
            check($onehot(phase), "one phase from the counter");
            if (bypass === 1'b1) begin
                check(switch_on === 8'hff, "every switch on under bypass");
                last_index = -1;
            end else begin
                index = one_hot_index(switch_on);
                check(index >= 0 && index < 8, "one switch on after ready");
                if (last_index >= 0)
                    check(index == (last_index + 1) % 8, "switches in order");
                last_index = index;
            end
        end
    end

    //--------------------------------------------------------------------------
    // Sequences
    //--------------------------------------------------------------------------

    task automatic master_cycles(input int count);
        repeat (count) @(posedge clk8);
    endtask

    // Releases a quarter cycle after a master edge, or at once, and follows
    // the wait edge by edge: ready must rise on the sixteenth Q3 edge and not
    // before
    task automatic release_and_wait(input string what, input bit align = 1'b1);
        int first_q3;
        if (align) begin
            @(posedge clk8);
            #(MASTER_PS / 4);
        end
        check_bypassed({what, ": before release"});
        rst_n  = 1'b1;
        enable = 1'b1;
        first_q3 = 0;
        for (int n = 1; n <= READY_EDGE; n++) begin
            @(posedge clk8);
            #(SETTLE_PS);
            if (q3 === 1'b1 && first_q3 == 0)
                first_q3 = n;
            if (n < READY_EDGE)
                check(ready === 1'b0 && bypass === 1'b1 && switch_on === 8'hff,
                      $sformatf("%s: still bypassed at master edge %0d", what, n));
            else
                check(ready === 1'b1 && bypass === 1'b0,
                      $sformatf("%s: ready at master edge %0d", what, n));
        end
        check(first_q3 == FIRST_EDGE, {what, ": first Q3 edge four master cycles after release"});
        check(q3_edges == WAIT_CYCLES, {what, ": sixteen Q3 edges at ready"});
    endtask

    // Runs for a number of Q3 cycles short of ready
    task automatic release_short(input int q3_cycles, input string what);
        @(posedge clk8);
        #(MASTER_PS / 4);
        rst_n  = 1'b1;
        enable = 1'b1;
        master_cycles(FIRST_EDGE + 8 * (q3_cycles - 1));
        #(SETTLE_PS);
        check(q3_edges == q3_cycles, {what, ": Q3 edges counted"});
        check_bypassed({what, ": short of ready"});
    endtask

    // Drops enable or rst_n between edges, with the clock running or stopped,
    // and checks the bypass well inside one master cycle
    task automatic clear_now(input bit by_enable, input bit stop_clock, input string what);
        if (stop_clock) begin
            // Stopped with Q3 high, so no Q3 edge can come before the check
            wait (q3 === 1'b1);
            @(negedge clk8);
            clock_on = 1'b0;
            #(2 * MASTER_PS);
        end else begin
            @(posedge clk8);
            #(MASTER_PS / 10);
        end
        if (by_enable)
            enable = 1'b0;
        else
            rst_n = 1'b0;
        #(MASTER_PS / 5);
        check_bypassed({what, ": within one master cycle"});
        clock_on = 1'b1;
    endtask

    initial begin
        clock_on = 1'b1;
        checking = 1'b0;
        #(MASTER_PS / 5);

        // Power-up in reset
        rst_n  = 1'b0;
        enable = 1'b1;
        #1;
        checking = 1'b1;
        master_cycles(6);
        check_bypassed("reset held");

        // First release
        release_and_wait("first release");
        master_cycles(24);

        // Enable low with no clock edge
        clear_now(1'b1, 1'b1, "enable low, clock stopped");
        master_cycles(3);
        check_bypassed("enable held low");

        // Enable low for less than the wait, then a full wait again
        release_and_wait("after a short enable low");

        // Enable high for less than the wait
        clear_now(1'b1, 1'b0, "enable low, clock running");
        master_cycles(2);
        release_short(5, "short enable pulse");
        clear_now(1'b1, 1'b0, "end of the short enable pulse");
        master_cycles(4);
        check_bypassed("after the short enable pulse");
        release_and_wait("after the short enable pulse");

        // Enable glitch shorter than a master cycle in the middle of the wait
        clear_now(1'b1, 1'b0, "enable low before the glitch test");
        release_short(8, "before the enable glitch");
        @(posedge clk8);
        #(MASTER_PS / 20);
        enable = 1'b0;
        #(MASTER_PS / 10);
        check_bypassed("enable glitch");
        #(MASTER_PS / 10);
        release_and_wait("after the enable glitch", 1'b0);

        // Enable high well past the wait
        master_cycles(8 * 30);
        check(ready === 1'b1, "long enable pulse: ready held");
        clear_now(1'b1, 1'b0, "end of the long enable pulse");
        master_cycles(5);
        release_and_wait("after the long enable pulse");

        // Reset in the middle of the wait
        clear_now(1'b0, 1'b0, "reset before the mid-wait test");
        release_short(9, "before the mid-wait reset");
        clear_now(1'b0, 1'b0, "reset in the middle of the wait");
        master_cycles(3);
        release_and_wait("after the mid-wait reset");

        // Reset while running, clock stopped
        clear_now(1'b0, 1'b1, "reset while running, clock stopped");
        master_cycles(3);
        release_and_wait("after the reset while running");

        // Both low, enable back first: the wait starts at the rst_n release
        clear_now(1'b1, 1'b0, "enable low with reset");
        rst_n = 1'b0;
        master_cycles(4);
        enable = 1'b1;
        master_cycles(20);
        check_bypassed("enable back, reset held");
        release_and_wait("release by rst_n");
        master_cycles(16);

        checking = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
