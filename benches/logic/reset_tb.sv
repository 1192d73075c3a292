//------------------------------------------------------------------------------
// reset_tb.sv  Unknown outputs of ctrl and the clock path through reset
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_tb;

    localparam int MASTER_PS  = 500;
    localparam int RUN_CYCLES = 160;
    localparam int SETTLE_PS  = 1;

    //--------------------------------------------------------------------------
    // Circuit
    //--------------------------------------------------------------------------

    time_limit #(.LIMIT_PS(100 * 1000 * 1000), .NAME("reset")) limit ();

    // Nothing here is given a start value: the inputs stay unknown until
    // reset is asserted, and every register of ctrl and the model starts X
    `MACRO_MODEL_INSTANCE

    //--------------------------------------------------------------------------
    // Unknown outputs
    //--------------------------------------------------------------------------

    int   unknowns;
    int   samples;
    logic watching;

    task automatic sample(input string where);
        samples++;
        if ($isunknown(ready) || $isunknown(bypass) || $isunknown(switch_on)) begin
            unknowns += $isunknown(ready) + $isunknown(bypass) + $isunknown(switch_on);
            if (unknowns <= 20)
                $display("reset: unknown output at %0t ps (%s): ready %b bypass %b switches %b",
                         $time, where, ready, bypass, switch_on);
        end
    endtask

    always @(clk8) begin
        if (watching === 1'b1) begin
            #(SETTLE_PS);
            sample("clock edge");
        end
    end

    always @(ready or bypass or switch_on) begin
        if (watching === 1'b1) begin
            #(SETTLE_PS);
            sample("output change");
        end
    end

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------

    // The master clock runs from the start, before reset is asserted
    initial begin
        #(MASTER_PS / 2);
        clk8 = 1'b0;
        forever #(MASTER_PS / 2) clk8 = ~clk8;
    end

    task automatic run_checked(input int cycles);
        repeat (cycles) @(posedge clk8);
    endtask

    initial begin
        #(3 * MASTER_PS + MASTER_PS / 4);

        // Reset asserted by rst_n
        rst_n  = 1'b0;
        enable = 1'b1;
        watching = 1'b1;
        #(SETTLE_PS);
        sample("reset asserted");
        run_checked(4);
        rst_n = 1'b1;
        #(SETTLE_PS);
        sample("release");
        run_checked(RUN_CYCLES);

        // Reset asserted by enable
        enable = 1'b0;
        #(SETTLE_PS);
        sample("enable low");
        run_checked(4);
        enable = 1'b1;
        #(SETTLE_PS);
        sample("enable release");
        run_checked(RUN_CYCLES);

        watching = 1'b0;
        if (ready !== 1'b1)
            $display("reset: ready is %b at the end of the run", ready);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
