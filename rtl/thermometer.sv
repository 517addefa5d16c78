// ==============================================================================
// thermometer.sv                Bank code to 63-unit thermometer
// ==============================================================================
`timescale 1ns / 1ps

module thermometer (
    input  logic [5:0]  code,
    output logic [62:0] units
);

    always_comb
        for (int i = 0; i < 63; i++)
            units[i] = (i < code);

endmodule
