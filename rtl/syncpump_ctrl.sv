// sissyncpump sequencing and trim register
`timescale 1ns/1ps

module syncpump_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [4:0] trim_in,
    input  logic       trim_load,
    input  logic [1:0] test_mode,
    output logic       active,
    output logic       hold,
    output logic [4:0] trim,
    output logic       test_up,
    output logic       test_dn
);

    localparam logic [4:0] TRIM_RESET = 5'd16;
    localparam logic [1:0] WAKE_WAIT = 2'd3;

    logic [1:0] en_sync;
    logic [1:0] test_sync0;
    logic [1:0] test_sync1;
    logic [1:0] wait_count;
    logic       awake;
    logic       in_test;

    // synchronise the asynchronous inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync    <= 2'b00;
            test_sync0 <= 2'b00;
            test_sync1 <= 2'b00;
        end else begin
            en_sync    <= {en_sync[0], en};
            test_sync0 <= test_mode;
            test_sync1 <= test_sync0;
        end
    end

    // test steering keeps the macro in standby
    assign in_test = |test_sync1;
    assign awake = en_sync[1] && !in_test;

    // wake: active first, hold released four clocks later; sleep: hold first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            hold       <= 1'b1;
            wait_count <= 2'd0;
        end else if (awake) begin
            active <= 1'b1;
            if (active && hold) begin
                wait_count <= wait_count + 2'd1;
                if (wait_count == WAKE_WAIT)
                    hold <= 1'b0;
            end
        end else begin
            hold       <= 1'b1;
            wait_count <= 2'd0;
            if (hold)
                active <= 1'b0;
        end
    end

    // test steering decode, only from standby
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_up <= 1'b0;
            test_dn <= 1'b0;
        end else begin
            test_up <= test_sync1[0] && hold && !active;
            test_dn <= test_sync1[1] && hold && !active;
        end
    end

    // trim register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= TRIM_RESET;
        else if (trim_load)
            trim <= trim_in;
    end

endmodule
