`timescale 1ns / 1ps

module tclkdly_tb;
    reg A = 0;
    wire Y1, Y2;
    integer failures = 0;

    windo_tclkdly_1 dut (.A(A), .Y1(Y1), .Y2(Y2));

    task check(input expected_y1, input expected_y2);
        if (Y1 !== expected_y1 || Y2 !== expected_y2) begin
            $display("FAIL A=%b: Y1 Y2 are %b %b at %0t ps, and should be %b %b", A, Y1, Y2, $time, expected_y1, expected_y2);
            failures = failures + 1;
        end
    endtask

    initial begin
        // every input vector
        #1 check(1, 1);
        A = 1;
        #1 check(0, 0);

        // tap delays of A falling
        A = 0;
        #0.330 check(0, 0);
        #0.006 check(1, 0);
        #0.194 check(1, 0);
        #0.006 check(1, 1);

        if (failures == 0)
            $display("PASS");
        $finish;
    end
endmodule
