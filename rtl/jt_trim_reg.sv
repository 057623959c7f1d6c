// Serial register that holds the envelope-phase trim code.
module jt_trim_reg (
    input  logic       SCLK,
    input  logic       RST_N,
    input  logic       SDI,
    input  logic       SLE,
    output logic [3:0] TRIM,
    output logic       SDO
);

    logic [3:0] shift;

    // SHIFT REGISTER, MSB FIRST
    always_ff @(posedge SCLK or negedge RST_N) begin
        if (!RST_N)
            shift <= 4'b0000;
        else
            shift <= {shift[2:0], SDI};
    end

    assign SDO = shift[3];

    // OUTPUT REGISTER
    // SLE takes the shift register as it stood before this edge, so the code
    // of a write is loaded at a fifth edge after its four data edges.
    always_ff @(posedge SCLK or negedge RST_N) begin
        if (!RST_N)
            TRIM <= 4'b1000;
        else if (SLE)
            TRIM <= shift;
    end

endmodule
