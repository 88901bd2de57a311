// syncpump_ctrl reset from unknown inputs
`timescale 1ns/1ps

module reset_tb;

    localparam int PERIOD = 50;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'bx;
    logic [4:0] trim_in = 5'bx;
    logic       trim_load = 1'bx;
    logic [1:0] test_mode = 2'bx;
    logic       edge_mode = 1'bx;

    logic       active;
    logic       hold;
    logic [4:0] trim;
    logic       test_up;
    logic       test_dn;
    logic       edge_rising;

    int in_reset;
    int after_release;

    syncpump_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Count output bits that are X or Z
    function automatic int unknown_bits();
        logic [9:0] outputs = {active, hold, trim, test_up, test_dn, edge_rising};
        int count = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // Wait some clocks, checking once in each
    task automatic run_checked(int clocks, inout int unknowns);
        repeat (clocks) begin
            @(posedge clk);
            #(PERIOD / 4);
            unknowns += unknown_bits();
        end
    endtask

    initial begin
        // Run the clock with every input unknown and no reset yet
        repeat (3) @(posedge clk);
        $display("reset_tb: %0d unknown output bits before reset", unknown_bits());

        // Assert reset between edges, inputs still unknown
        #(PERIOD / 5);
        rst_n = 1'b0;
        #1;
        in_reset = unknown_bits();
        run_checked(4, in_reset);
        $display("reset_tb: %0d unknown output bits with reset asserted and unknown inputs", in_reset);

        // Define the inputs, then release reset between edges
        @(negedge clk);
        en = 1'b0;
        trim_in = 5'd0;
        trim_load = 1'b0;
        test_mode = 2'b00;
        edge_mode = 1'b0;
        #(PERIOD / 5);
        rst_n = 1'b1;
        run_checked(3, after_release);

        // Wake, load a trim code, request a test mode, then sleep
        @(negedge clk);
        en = 1'b1;
        run_checked(12, after_release);
        @(negedge clk);
        trim_in = 5'd9;
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
        test_mode = 2'b11;
        run_checked(8, after_release);
        @(negedge clk);
        test_mode = 2'b00;
        en = 1'b0;
        run_checked(6, after_release);
        @(negedge clk);
        edge_mode = 1'b1;
        run_checked(6, after_release);
        $display("reset_tb: %0d unknown output bits after release with defined inputs", after_release);
        $display("reset_tb: after release active %b, hold %b, trim %0d, test_up %b, test_dn %b, edge_rising %b", active, hold, trim, test_up, test_dn, edge_rising);

        $display("reset_unknowns = %0d", in_reset + after_release);
        $finish;
    end

endmodule
