`timescale 1ns/1ps

module cal_sar_cosim (
    input  logic [4:0] din,
    output logic [7:0] dout
);

    // one vector each way, because Verilator's port order is not the source's
    cal_sar logic_core (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .en      (din[2]),
        .cal_en  (din[3]),
        .cmp     (din[4]),
        .code    (dout[4:0]),
        .fast    (dout[5]),
        .cmp_clk (dout[6]),
        .done    (dout[7])
    );

endmodule
