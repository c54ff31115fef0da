// Regulator control logic

module ldo_ctrl (
    input  logic [3:0]  code,
    input  logic        en,
    input  logic        bias_ok,
    input  logic        vref_ok,
    output logic [15:0] sel,
    output logic [15:0] sel_b,
    output logic        en_core,
    output logic        en_core_b,
    // Escaped because release is a keyword
    output logic        \release
);

    // Decode the code, all taps off while disabled
    always_comb begin
        sel = '0;
        if (en == 1'b1)
            sel = 16'(1) << code;
    end

    assign sel_b = ~sel;

    // Enable the core
    assign en_core   = en;
    assign en_core_b = ~en;

    // Release the clamps once bias and reference are good
    assign \release = en & bias_ok & vref_ok;

endmodule
