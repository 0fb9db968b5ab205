// Testbench of the SAR logic
`timescale 1ns / 1ps

module sar_logic_tb;

    // Comparator codes, one per decision of a stimulus line
    localparam NEGATIVE = 0, POSITIVE = 1, STALL = 2, BOTH_LOW = 3, FLIP_THROUGH_RESET = 4, FLIP = 5,
               LATE = 6, RESIDUE = 7, FLIP_UP = 8, AT_FALL = 9, RACE = 10;
    localparam real DECIDE = 3.0, LATE_DECIDE = 7.5, FLIP_AFTER = 1.0, RESET_AFTER = 0.3, HIGH = 8.0,
               RACE_AFTER = 0.1;

    reg CLK = 1'b0;
    reg RST = 1'b1;
    reg OUTP = 1'b1;
    reg OUTN = 1'b1;
    wire SAMPLE, DONE;
    wire [{{ decisions - 1 }}:0] D;
    wire [{{ flag_width - 1 }}:0] DEFAULTS;
{% for name in controls %}
    wire {{ name }};
{% endfor %}
    wire [{{ controls | length - 1 }}:0] controls = { {{- controls | join(", ") -}} };

    sar_logic logic_under_test (
        .CLK(CLK), .RST(RST), .OUTP(OUTP), .OUTN(OUTN), .SAMPLE(SAMPLE),
{% for name in controls %}
        .{{ name }}({{ name }}),
{% endfor %}
        .D(D), .DONE(DONE), .DEFAULTS(DEFAULTS));

    // Clock of 16 ns
    always #8 CLK = ~CLK;

    // Residue in LSB as the comparator sees it: positive when TOPN is above TOPP
    function real residue(input real input_lsb);
        residue = input_lsb{% for term in terms %} {{ term.sign }} {{ term.lsb }} * {{ term.name }}{% endfor %};
    endfunction

    // Log every change of the outputs
    integer log = 0;
    always @(controls or SAMPLE or DONE)
        if (log != 0)
            $fdisplay(log, "state %0.3f %b %b %b", $realtime, SAMPLE, DONE, controls);
    always @(posedge DONE) begin
        #1;
        $fdisplay(log, "done %0.3f %b %0d", $realtime, D, DEFAULTS);
    end

    // Stop a run that does not finish its conversions
    integer periods;
    initial begin
        if (!$value$plusargs("periods=%d", periods))
            periods = 1000;
        repeat (periods) @(posedge CLK);
        $fdisplay(log, "timeout %0.3f", $realtime);
        $finish;
    end

    // Comparator model driven by the stimulus
    reg [8 * 512 - 1:0] stimulus_path, log_path;
    integer stimulus, status, index;
    integer codes [0:{{ decisions - 1 }}];
    real input_lsb, seen;
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("log=%s", log_path)) begin
            $display("sar_logic_tb: give +stimulus=FILE and +log=FILE");
            $finish;
        end
        stimulus = $fopen(stimulus_path, "r");
        log = $fopen(log_path, "w");
        repeat (2) @(negedge CLK);
        #1 RST = 1'b0;
        while ($fscanf(stimulus, "%f", input_lsb) == 1) begin
            for (index = 0; index < {{ decisions }}; index = index + 1)
                status = $fscanf(stimulus, "%d", codes[index]);
            @(negedge SAMPLE);
            for (index = 0; index < {{ decisions }}; index = index + 1) begin
                @(posedge CLK);
                seen = residue(input_lsb);
                case (codes[index])
                    NEGATIVE: #(DECIDE) {OUTP, OUTN} = 2'b10;
                    POSITIVE: #(DECIDE) {OUTP, OUTN} = 2'b01;
                    STALL: ;
                    BOTH_LOW: #(DECIDE) {OUTP, OUTN} = 2'b00;
                    FLIP_THROUGH_RESET: begin
                        #(DECIDE) {OUTP, OUTN} = 2'b01;
                        #(FLIP_AFTER) {OUTP, OUTN} = 2'b11;
                        #(FLIP_AFTER) {OUTP, OUTN} = 2'b10;
                    end
                    FLIP: begin
                        #(DECIDE) {OUTP, OUTN} = 2'b01;
                        #(FLIP_AFTER) {OUTP, OUTN} = 2'b10;
                    end
                    FLIP_UP: begin
                        #(DECIDE) {OUTP, OUTN} = 2'b10;
                        #(FLIP_AFTER) {OUTP, OUTN} = 2'b01;
                    end
                    LATE: #(LATE_DECIDE) {OUTP, OUTN} = 2'b01;
                    AT_FALL: #(HIGH) {OUTP, OUTN} = 2'b01;
                    RESIDUE: #(DECIDE) {OUTP, OUTN} = seen > 0 ? 2'b01 : 2'b10;
                endcase

                // Wait for the falling edge unless the decision came with it
                if (CLK)
                    @(negedge CLK);

                // Set the positive register just after the default, as a strobe racing the edge would
                if (codes[index] == RACE)
                    #(RACE_AFTER) logic_under_test.up[{{ decisions - 1 }} - index] = 1'b1;
                #(RESET_AFTER) {OUTP, OUTN} = 2'b11;
            end
        end
        @(negedge CLK);
        #1 $fdisplay(log, "end %0.3f", $realtime);
        $fclose(log);
        $finish;
    end

endmodule
