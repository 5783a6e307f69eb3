`timescale 1ns / 1ps

module cdlao22_tb;
    reg A = 0, B = 0, C = 0, D = 0, CLK = 0, FCLK = 0;
    wire X;
    integer failures = 0;

    windo_cdlao22_1 dut (.A(A), .B(B), .C(C), .D(D), .CLK(CLK), .FCLK(FCLK), .X(X));

    task check(input expected, input [8*48-1:0] step);
        if (X !== expected) begin
            $display("FAIL %0s: X is %b at %0t ps, and should be %b", step, X, $time, expected);
            failures = failures + 1;
        end
    endtask

    initial begin
        // precharge
        #1 check(0, "precharge, FCLK low");
        FCLK = 1;
        #1 check(0, "precharge, FCLK high");

        // evaluation through A and B
        CLK = 1;
        #1 check(0, "evaluation, all data low");
        A = 1;
        C = 1;
        #1 check(0, "evaluation, A and C");
        B = 1;
        #0.160 check(0, "3 ps before the B rise delay");
        #0.006 check(1, "3 ps after the B rise delay");

        // FCLK falls during evaluation
        #1 FCLK = 0;
        #1 check(1, "FCLK fell during evaluation");

        // precharge, with the slowest CLK fall delay
        CLK = 0;
        #0.290 check(1, "3 ps before the CLK fall delay");
        #0.006 check(0, "3 ps after the CLK fall delay");

        // C and D rise with FCLK low, then FCLK rises
        #1 A = 0;
        B = 0;
        C = 0;
        #1 CLK = 1;
        #1 C = 1;
        D = 1;
        #1 check(0, "C and D rose with FCLK low");
        FCLK = 1;
        #0.230 check(0, "3 ps before the FCLK rise delay");
        #0.006 check(1, "3 ps after the FCLK rise delay");

        // held footer: X holds while C and D are on, then C falls
        #1 CLK = 0;
        #1 check(1, "CLK low, FCLK high, C and D high");
        C = 0;
        #0.070 check(1, "3 ps before the C fall delay");
        #0.006 check(0, "3 ps after the C fall delay");

        // held footer with both stacks on: X falls only when both are off
        #1 FCLK = 0;
        D = 0;
        #1 CLK = 1;
        FCLK = 1;
        #1 A = 1;
        B = 1;
        C = 1;
        D = 1;
        #1 check(1, "evaluation, all data high");
        CLK = 0;
        #1 check(1, "held footer, both stacks on");
        A = 0;
        #1 check(1, "held footer, C and D still on");
        D = 0;
        #1 check(0, "held footer, both stacks off");

        if (failures == 0)
            $display("PASS");
        $finish;
    end
endmodule
