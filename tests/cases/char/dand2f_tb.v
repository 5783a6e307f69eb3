`timescale 1ns / 1ps

module dand2f_tb;
    reg A = 0, B = 0, CLK = 0, FCLK = 0;
    wire X;
    integer failures = 0;

    windo_dand2f_1 dut (.A(A), .B(B), .CLK(CLK), .FCLK(FCLK), .X(X));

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

        // evaluation, with the delay of B rising to X rising
        CLK = 1;
        #1 check(0, "evaluation, A and B low");
        A = 1;
        #1 check(0, "evaluation, A alone");
        B = 1;
        #0.140 check(0, "3 ps before the B rise delay");
        #0.006 check(1, "3 ps after the B rise delay");

        // FCLK falls during evaluation
        #1 FCLK = 0;
        #1 check(1, "FCLK fell during evaluation");

        // precharge, with the delay of CLK falling to X falling
        CLK = 0;
        #0.250 check(1, "3 ps before the CLK fall delay");
        #0.006 check(0, "3 ps after the CLK fall delay");

        // data rises with FCLK low, then FCLK rises
        #1 A = 0;
        #1 CLK = 1;
        #1 A = 1;
        #1 check(0, "data rose with FCLK low");
        FCLK = 1;
        #0.240 check(0, "3 ps before the FCLK rise delay");
        #0.006 check(1, "3 ps after the FCLK rise delay");

        // held footer: X holds while the stack is on, then A falls
        #1 CLK = 0;
        #1 check(1, "CLK low, FCLK high, A and B high");
        A = 0;
        #0.060 check(1, "3 ps before the A fall delay");
        #0.006 check(0, "3 ps after the A fall delay");

        // held footer through B
        #1 FCLK = 0;
        A = 1;
        #1 CLK = 1;
        FCLK = 1;
        #1 check(1, "CLK and FCLK rose together, A and B high");
        CLK = 0;
        #1 check(1, "held footer, A and B high");
        B = 0;
        #1 check(0, "held footer, B fell");
        A = 0;
        #1 check(0, "held footer, A fell after B");

        if (failures == 0)
            $display("PASS");
        $finish;
    end
endmodule
