`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        natural = 1'b0;
    logic        pulse;
    logic        int_window;
    logic        frc;
    logic        done;
    logic [15:0] count_pulses;
    logic [15:0] count_cycles;
    logic        half_cycle;
    logic        no_pulse;
    int          unknowns = 0;

    conversion_control dut (.*);

    // 20 MHz clock and a natural pulse every 1.003 us
    always #25 clk = ~clk;

    always begin
        #1003 natural = 1'b1;
        #25 natural = 1'b0;
    end

    assign pulse = frc | natural;

    task automatic check(input string moment);
        logic [36:0] outputs;
        int found = 0;
        outputs = {int_window, frc, done, count_pulses, count_cycles, half_cycle, no_pulse};
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                found++;
        if (found != 0)
            $display("%s: %0d output bits unknown", moment, found);
        unknowns += found;
    endtask

    task automatic start_conversion;
        @(negedge clk) start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
    endtask

    // rst_n is low from time zero with no edge on it, as a declaration sets
    // it, and no clock edge has come yet to set frc
    initial begin
        #1;
        if (frc !== 1'b1) begin
            $display("frc is %b before the first clock edge", frc);
            unknowns++;
        end

        // reset with the clock running, then released between edges
        repeat (4) @(posedge clk);
        #5 check("rst_n low");
        @(negedge clk) rst_n = 1'b1;
        #5 check("rst_n released");
        repeat (6) @(posedge clk);
        #5 check("idle after release");

        // one whole conversion, every cycle
        start_conversion();
        for (int cycle = 0; cycle < 1000 && !done; cycle++) begin
            @(negedge clk);
            check($sformatf("conversion cycle %0d", cycle));
        end
        if (!done)
            $display("no done within 1000 cycles");
        repeat (4) @(posedge clk);
        #5 check("after done");

        // rst_n asserted again in the window of a second conversion
        start_conversion();
        repeat (100) @(posedge clk);
        #7 rst_n = 1'b0;
        #1 check("rst_n low in mid-conversion");
        repeat (3) @(posedge clk);
        #5 check("rst_n held low");
        @(negedge clk) rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #5 check("idle after the second release");

        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
