`timescale 1ns / 1ps

module tclkmux2_tb;
    reg CTRL1, CTRL2, CLK, TAP1, TAP2;
    wire DLY, FT1, FT2;
    reg expected_dly, expected_ft1, expected_ft2;
    integer failures = 0;
    integer vector;

    windo_tclkmux2_1 dut (.CTRL1(CTRL1), .CTRL2(CTRL2), .CLK(CLK), .TAP1(TAP1), .TAP2(TAP2),
                          .DLY(DLY), .FT1(FT1), .FT2(FT2));

    initial begin
        // every input vector against the mode table
        for (vector = 0; vector < 32; vector = vector + 1) begin
            {CTRL1, CTRL2, CLK, TAP1, TAP2} = vector[4:0];
            expected_dly = CTRL1 ? CLK : 1'b1;
            expected_ft1 = CTRL2 ? CLK : (CTRL1 ? TAP1 : 1'b1);
            expected_ft2 = CTRL1 ? (CTRL2 ? TAP2 : CLK) : (CTRL2 ? CLK : 1'b1);
            #1;
            if (DLY !== expected_dly || FT1 !== expected_ft1 || FT2 !== expected_ft2) begin
                $display("FAIL CTRL1 CTRL2 CLK TAP1 TAP2 = %b: DLY FT1 FT2 are %b %b %b, and should be %b %b %b",
                         vector[4:0], DLY, FT1, FT2, expected_dly, expected_ft1, expected_ft2);
                failures = failures + 1;
            end
        end

        if (failures == 0)
            $display("PASS");
        $finish;
    end
endmodule
