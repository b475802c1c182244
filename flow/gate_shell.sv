//------------------------------------------------------------------------------
// gate_shell.sv  RTL parameters around the routed netlist
//------------------------------------------------------------------------------
// The routed netlist (module robrail_seq_gates) was built with the RTL's
// defaults; a bench that sets a parameter to any other value fails here.
`timescale 1ns/1ps

module robrail_seq #(
    parameter int RESET_CYCLES = 3,
    parameter int TRACK_DELAY  = 10,
    parameter int WAKE_DELAY   = 25,
    parameter int TRACK_CYCLES = 10
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic       en,
    input  logic [7:0] d,
    input  logic       load,
    input  logic       tm,
    input  logic       tck,
    input  logic       tdir,
    input  logic [1:0] tsel,
    output logic [7:0] b,
    output logic       rst_n,
    output logic       trk,
    output logic       fn,
    output logic       fp,
    output logic       hold_n,
    output logic       pd_n
);

    robrail_seq_gates gates (.*);

    initial
        if (RESET_CYCLES != 3 || TRACK_DELAY != 10 || WAKE_DELAY != 25 || TRACK_CYCLES != 10)
            $fatal(1, "gate_shell: parameters differ from the routed netlist's");

endmodule
