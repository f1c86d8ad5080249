// Trim control: serial load of the 5-bit output trim code
//
// SCK rising edge, LD low: the shift register takes SDI into bit 0 (MSB first)
// SCK rising edge, LD high: the shadow register loads from the shift register,
//   which holds, so TRIM changes once per load however long LD stays high
// SDO: bit 4 of the shift register, for read-back and chaining
// RST_N low: both registers cleared to code 0 (untrimmed) at once

module trim_control (
    input  logic       RST_N,
    input  logic       SCK,
    input  logic       SDI,
    input  logic       LD,
    output logic       SDO,
    output logic [4:0] TRIM
);

    logic [4:0] shift_q;

    // shift register
    always_ff @(posedge SCK or negedge RST_N) begin
        if (!RST_N)
            shift_q <= 5'd0;
        else if (!LD)
            shift_q <= {shift_q[3:0], SDI};
    end

    // shadow register, drives the DAC
    always_ff @(posedge SCK or negedge RST_N) begin
        if (!RST_N)
            TRIM <= 5'd0;
        else if (LD)
            TRIM <= shift_q;
    end

    assign SDO = shift_q[4];

endmodule
