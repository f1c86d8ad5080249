// Trim control reset test

`timescale 1ns / 1ps

module trim_control_reset_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam int SEED = 7141;
    localparam int REPORT_LIMIT = 20;

    // SCK held low: RST_N falls from unknown, inputs unknown
    logic       still_rst_n;
    logic       still_sck = 1'b0;
    logic       still_sdi;
    logic       still_ld;
    wire        still_sdo;
    wire  [4:0] still_trim;

    // SCK running: RST_N falls while unknown and random inputs shift in
    logic       running_rst_n = 1'b1;
    logic       running_sck = 1'b0;
    logic       running_sdi;
    logic       running_ld;
    wire        running_sdo;
    wire  [4:0] running_trim;

    int unknown_outputs = 0;
    int checked = 0;
    int seed = SEED;

    trim_control still (
        .RST_N(still_rst_n),
        .SCK(still_sck),
        .SDI(still_sdi),
        .LD(still_ld),
        .SDO(still_sdo),
        .TRIM(still_trim)
    );

    trim_control running (
        .RST_N(running_rst_n),
        .SCK(running_sck),
        .SDI(running_sdi),
        .LD(running_ld),
        .SDO(running_sdo),
        .TRIM(running_trim)
    );

    always #(HALF_PERIOD) running_sck = ~running_sck;

    // Count output bits that are neither 0 nor 1
    task automatic check(input string label, input logic sdo, input logic [4:0] trim);
        logic [5:0] bits;
        bits = {sdo, trim};
        for (int i = 0; i < 6; i++) begin
            checked++;
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORT_LIMIT)
                    $display("unknown at %0t (%s): SDO %b, TRIM %b", $time, label, sdo, trim);
            end
        end
    endtask

    // Random or unknown input bit
    function automatic logic input_bit(input int draw);
        case (draw & 3)
            0: return 1'bx;
            1: return 1'bz;
            2: return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    // Drive the running instance's inputs on each falling edge
    always @(negedge running_sck) begin
        running_sdi <= input_bit($random(seed));
        running_ld <= input_bit($random(seed));
    end

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // Let unknown and random values reach the running registers
        $display("trim_control_reset_tb: inputs unknown or random before reset");
        #(5.0);
        still_rst_n = 1'b0;
        #(2.0);
        check("SCK still, RST_N low", still_sdo, still_trim);
        repeat (6) @(posedge running_sck);
        #(3.0);
        $display("trim_control_reset_tb: before reset, SCK running: SDO %b, TRIM %b", running_sdo, running_trim);

        // Assert RST_N between edges with SCK running
        $display("trim_control_reset_tb: RST_N low, SCK still and SCK running");
        running_rst_n = 1'b0;
        #(0.5);
        check("SCK running, RST_N falls", running_sdo, running_trim);
        for (int i = 0; i < 4; i++) begin
            @(posedge running_sck);
            #(0.5);
            check("SCK running, RST_N low after a rising edge", running_sdo, running_trim);
            @(negedge running_sck);
            #(0.5);
            check("SCK running, RST_N low after a falling edge", running_sdo, running_trim);
            check("SCK still, RST_N low", still_sdo, still_trim);
        end

        // Release RST_N away from the rising edge
        #(2.0);
        running_rst_n = 1'b1;
        still_rst_n = 1'b1;
        #(0.5);
        check("SCK running, RST_N released", running_sdo, running_trim);
        check("SCK still, RST_N released", still_sdo, still_trim);

        $display("trim_control_reset_tb: %0d output bits checked", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
