// -----------------------------------------------------------------------------
// soubiq.sv   SOUBIQ macro, ports only
// -----------------------------------------------------------------------------
// Analog block for the chip's netlist. Port order and names follow the top
// level's SPICE subcircuit.
module soubiq (
    inout  wire vdd,
    inout  wire vss,
    input  wire ictl,
    input  wire en,
    input  wire trim4,
    input  wire trim3,
    input  wire trim2,
    input  wire trim1,
    input  wire trim0,
    input  wire vin1,
    input  wire vin2a,
    input  wire vin2b,
    input  wire vin3,
    output wire vcm,
    output wire vout
);
endmodule
