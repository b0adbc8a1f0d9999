// ==============================================================================
// prbs7_step.sv  next 32 bits of PRBS7 from the last seven
// ==============================================================================

module prbs7_step (
    input  logic [6:0]  history,
    output logic [38:0] bits
);

    // Each bit of the sequence s[n] = s[n-6] ^ s[n-7] is a fixed parity of
    // the last seven bits. The parities are worked out at elaboration, so
    // no bit waits on another.
    function automatic logic [6:0] taps(input int position);
        logic [272:0] masks;
        masks = '0;
        for (int i = 0; i < 7; i++)
            masks[7*i +: 7] = 7'd1 << i;
        for (int i = 7; i <= position; i++)
            masks[7*i +: 7] = masks[7*(i-6) +: 7] ^ masks[7*(i-7) +: 7];
        return masks[7*position +: 7];
    endfunction

    for (genvar k = 0; k < 39; k++) begin : g_bit
        localparam logic [6:0] TAPS = taps(k);
        assign bits[k] = ^(history & TAPS);
    end

endmodule
