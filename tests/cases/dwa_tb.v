// DWA testbench
`timescale 1ns/1ps

module dwa_tb;

    parameter COUNT = 1;

    reg        phi1 = 0;
    reg        phi2 = 0;
    reg        reset = 1;
    reg  [6:0] therm = 0;
    wire [6:0] d;
    wire [2:0] pointer;
    reg  [6:0] codes [0:COUNT - 1];
    integer    period;

    dwa dut (.phi1(phi1), .reset(reset), .therm(therm), .d(d), .pointer(pointer));

    // Drive the two phases, 25 ns with 0.5 ns gaps
    always begin
        #0.5 phi1 = 1;
        #12  phi1 = 0;
        #0.5 phi2 = 1;
        #12  phi2 = 0;
    end

    initial begin
        $readmemb("codes.txt", codes);

        // Release reset in the first phase 2
        @(posedge phi2);
        #7 reset = 0;
        #4.9 $display("reset %b %b", pointer, d);

        // Change the code 1 ns after each strobe and read the selects through phase 2
        for (period = 0; period < COUNT; period = period + 1) begin
            @(posedge phi1);
            #1 therm = codes[period];
            @(posedge phi2);
            $display("start %0d %b %b", period, pointer, d);
            #11.9 $display("end %0d %b %b", period, pointer, d);
        end
        $finish;
    end

endmodule
