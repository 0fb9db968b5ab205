// SAR logic that never finishes a conversion, for the carry bench's tests
`timescale 1ns / 1ps

module sar_logic (
    input  wire CLK,
    input  wire RST,
    input  wire OUTP,
    input  wire OUTN,
    output reg  SAMPLE,
    output wire DPA1,
    output wire DPB1,
    output wire DNA1,
    output wire DNB1,
    output wire DPA2,
    output wire DPB2,
    output wire DNA2,
    output wire DNB2,
    output wire DP3,
    output wire DN3,
    output wire DP4,
    output wire DN4,
    output wire DP5,
    output wire DN5,
    output wire DP6,
    output wire DN6,
    output wire DP7,
    output wire DN7,
    output wire DP8,
    output wire DN8,
    output wire DP9,
    output wire DN9,
    output wire DP10,
    output wire DN10,
    output wire DPT,
    output wire DNT,
    output reg  [10:0] D,
    output reg  DONE,
    output reg  [3:0] DEFAULTS
);

    // Holds SAMPLE high and never raises DONE, so no conversion ends
    always @(posedge CLK) begin
        SAMPLE <= 1'b1;
        D <= 11'b0;
        DONE <= 1'b0;
        DEFAULTS <= 4'b0;
    end

    assign DPA1 = 1'b0;
    assign DPB1 = 1'b0;
    assign DNA1 = 1'b0;
    assign DNB1 = 1'b0;
    assign DPA2 = 1'b0;
    assign DPB2 = 1'b0;
    assign DNA2 = 1'b0;
    assign DNB2 = 1'b0;
    assign DP3 = 1'b0;
    assign DN3 = 1'b0;
    assign DP4 = 1'b0;
    assign DN4 = 1'b0;
    assign DP5 = 1'b0;
    assign DN5 = 1'b0;
    assign DP6 = 1'b0;
    assign DN6 = 1'b0;
    assign DP7 = 1'b0;
    assign DN7 = 1'b0;
    assign DP8 = 1'b0;
    assign DN8 = 1'b0;
    assign DP9 = 1'b0;
    assign DN9 = 1'b0;
    assign DP10 = 1'b0;
    assign DN10 = 1'b0;
    assign DPT = 1'b0;
    assign DNT = 1'b0;

endmodule
