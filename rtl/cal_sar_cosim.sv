`timescale 1ns/1ps

module cal_sar_cosim (
    input  logic [4:0] din,
    output logic [7:0] dout
);

    logic [7:0] core_out;
    logic       primed = 1'b0;

    // one vector each way, because Verilator's port order is not the source's
    cal_sar logic_core (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .en      (din[2]),
        .cal_en  (din[3]),
        .cmp     (din[4]),
        .code    (core_out[4:0]),
        .fast    (core_out[5]),
        .cmp_clk (core_out[6]),
        .done    (core_out[7])
    );

    // d_cosim compares each output change with its own record of the outputs,
    // which ngspice 45 leaves uninitialised, and drops a change that matches
    // it. Every output is therefore driven high for 1 ps at time 0 and then
    // low, which writes the record before the logic acts.
    initial #0.001 primed = 1'b1;

    assign dout = primed ? core_out : 8'hff;

endmodule
