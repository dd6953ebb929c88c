// fdac in ngspice

`timescale 1ns/1ps

// d_cosim maps the ports in order, each MSB first, onto the deck's node lists. ngspice's
// Icarus shim breaks a port wider than 32 bits (no output changes, or the run stalls),
// so the code leaves through three ports.
module fdac_cosim (
    input  wire [29:0] inputs,
    output wire [31:0] thermometer_high,
    output wire [30:0] thermometer_low,
    output wire [5:0]  binary_and_control
);

    fdac modulator (
        .CLKR(inputs[29]),
        .EN(inputs[28]),
        .TUNESEL(inputs[27]),
        .FCW_LOAD(inputs[26]),
        .SD_MODE(inputs[25:24]),
        .FCW(inputs[23:0]),
        .THERM({thermometer_high, thermometer_low}),
        .BIN(binary_and_control[5:2]),
        .FCW_ACK(binary_and_control[1]),
        .DAC_MODE(binary_and_control[0])
    );

endmodule
