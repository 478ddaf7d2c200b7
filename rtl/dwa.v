// DWA of the 3-bit DAC
`timescale 1ns/1ps

module dwa #(
    parameter DELAY = 4
) (
    input  wire       phi1,
    input  wire       reset,
    input  wire [6:0] therm,
    output reg  [6:0] d,
    output reg  [2:0] pointer
);

    wire       strobe;
    reg  [3:0] count;
    reg  [3:0] sum;
    integer    unit;

    // The code is taken DELAY after the rising edge of phi1, when the comparators have resolved at the
    // slow corner. Taken on the edge itself, it is the code of the sample before, and the loop is unstable.
    assign #DELAY strobe = phi1;

    always @(posedge strobe or posedge reset) begin
        if (reset) begin
            d <= 7'd0;
            pointer <= 3'd0;
        end else begin
            // Count the ones of the code
            count = 4'd0;
            for (unit = 0; unit < 7; unit = unit + 1)
                count = count + therm[unit];

            // Select the units from the pointer on
            for (unit = 0; unit < 7; unit = unit + 1)
                d[unit] <= (unit + 7 - pointer) % 7 < count;

            // Move the pointer on
            sum = pointer + count;
            pointer <= sum >= 7 ? sum - 7 : sum;
        end
    end

endmodule
