// Trim control bench

`timescale 1ns / 1ps

module trim_control_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam int RANDOM_CYCLES = 4000;
    localparam int SEED = 20240611;
    localparam int CYCLE_LIMIT = 5000;
    localparam int REPORT_LIMIT = 20;

    logic       RST_N = 1'b1;
    logic       SCK = 1'b0;
    logic       SDI = 1'b0;
    logic       LD = 1'b0;
    wire        SDO;
    wire  [4:0] TRIM;

    logic [4:0] model_shift;
    logic [4:0] model_trim;
    int         failures = 0;
    int         cycles = 0;
    int         seed = SEED;

    trim_control dut (
        .RST_N(RST_N),
        .SCK(SCK),
        .SDI(SDI),
        .LD(LD),
        .SDO(SDO),
        .TRIM(TRIM)
    );

    // 50 MHz SCK
    always #(HALF_PERIOD) SCK = ~SCK;

    // Reference model
    always @(posedge SCK or negedge RST_N) begin
        if (!RST_N) begin
            model_shift <= 5'd0;
            model_trim <= 5'd0;
        end else if (LD) begin
            model_trim <= model_shift;
        end else begin
            model_shift <= {model_shift[3:0], SDI};
        end
    end

    // Runaway guard
    always @(posedge SCK) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "trim_control_tb: more than %0d SCK cycles", CYCLE_LIMIT);
    end

    task automatic fail(input string label, input string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("mismatch at %0t (%s): %s", $time, label, what);
    endtask

    // Compare the outputs with the model; X or Z never matches
    task automatic compare(input string label);
        if (TRIM !== model_trim)
            fail(label, $sformatf("TRIM %b, model %b", TRIM, model_trim));
        if (SDO !== model_shift[4])
            fail(label, $sformatf("SDO %b, model %b", SDO, model_shift[4]));
    endtask

    // Hold the model to a value that the sequence fixes
    task automatic expect_trim(input string label, input logic [4:0] code);
        if (model_trim !== code || TRIM !== code)
            fail(label, $sformatf("TRIM %b, model %b, expected %b", TRIM, model_trim, code));
    endtask

    // Compare on the falling edge, then drive the next inputs there
    task automatic step(input logic sdi, input logic ld, input string label);
        @(negedge SCK);
        compare(label);
        SDI = sdi;
        LD = ld;
    endtask

    task automatic shift_code(input logic [4:0] code, input string label);
        for (int i = 4; i >= 0; i--)
            step(code[i], 1'b0, label);
    endtask

    task automatic load(input string label);
        step(1'b0, 1'b1, label);
        step(1'b0, 1'b0, label);
    endtask

    // Read the shift register back MSB first while zeros follow it in
    task automatic read_back(output logic [4:0] code, input string label);
        for (int i = 4; i >= 0; i--) begin
            @(negedge SCK);
            compare(label);
            code[i] = SDO;
            SDI = 1'b0;
            LD = 1'b0;
        end
    endtask

    // Pulse RST_N between two rising edges
    task automatic reset_pulse(input real low_ns, input string label);
        #(2.0);
        RST_N = 1'b0;
        #(0.5);
        compare(label);
        if (TRIM !== 5'd0 || SDO !== 1'b0)
            fail(label, $sformatf("TRIM %b and SDO %b during reset", TRIM, SDO));
        #(low_ns);
        RST_N = 1'b1;
    endtask

    logic [4:0] read;

    initial begin
        $timeformat(-9, 1, " ns", 10);
        $display("trim_control_tb: seed %0d, %0d random cycles", SEED, RANDOM_CYCLES);

        // Reset at power-up
        #(1.0);
        RST_N = 1'b0;
        #(2.0);
        compare("power-up reset");
        expect_trim("power-up reset", 5'd0);
        @(negedge SCK);
        #(2.0);
        RST_N = 1'b1;

        // Shift without LD
        $display("trim_control_tb: shift without LD");
        shift_code(5'b10110, "shift");
        step(1'b0, 1'b1, "shift");
        expect_trim("shift", 5'd0);

        // Load the shifted code
        $display("trim_control_tb: load");
        step(1'b0, 1'b0, "load");
        expect_trim("load", 5'b10110);

        // Load both ends of the two's-complement range
        shift_code(5'b10000, "load -16");
        load("load -16");
        expect_trim("load -16", 5'b10000);
        shift_code(5'b01111, "load +15");
        load("load +15");
        expect_trim("load +15", 5'b01111);

        // Read back through SDO
        $display("trim_control_tb: read back");
        shift_code(5'b11001, "read back");
        read_back(read, "read back");
        if (read !== 5'b11001)
            fail("read back", $sformatf("SDO gave %b, shifted %b", read, 5'b11001));
        expect_trim("read back", 5'b01111);

        // Reset in the middle of a shift
        $display("trim_control_tb: reset during a shift");
        step(1'b1, 1'b0, "reset mid-shift");
        step(1'b0, 1'b0, "reset mid-shift");
        step(1'b1, 1'b0, "reset mid-shift");
        reset_pulse(15.0, "reset mid-shift");
        expect_trim("reset mid-shift", 5'd0);
        shift_code(5'b00111, "after reset");
        load("after reset");
        expect_trim("after reset", 5'b00111);

        // LD held over several edges, with SDI toggling
        $display("trim_control_tb: LD held");
        shift_code(5'b11010, "LD held");
        for (int i = 0; i < 6; i++)
            step(i[0], 1'b1, "LD held");
        step(1'b0, 1'b1, "LD held");
        expect_trim("LD held", 5'b11010);
        read_back(read, "LD held");
        if (read !== 5'b11010)
            fail("LD held", $sformatf("SDO gave %b after LD, shifted %b", read, 5'b11010));
        shift_code(5'b00001, "after LD held");
        expect_trim("after LD held", 5'b11010);

        // Random inputs with the odd reset
        $display("trim_control_tb: random sequence");
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            step($random(seed) & 1, ($random(seed) & 7) == 0, "random");
            if (($random(seed) & 255) == 0)
                reset_pulse(3.0, "random reset");
        end
        @(negedge SCK);
        compare("random");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
