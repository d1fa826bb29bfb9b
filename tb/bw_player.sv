// Replays the divided-strobe edges and words that the link model schedules for each DQ bit.
`timescale 1ns/1ps

module bw_player (
    input  logic [31:0]  go,          // every change starts one batch
    input  logic [31:0]  rise_en,     // bit 2*i+slot
    input  logic [31:0]  fall_en,
    input  logic [31:0]  word_en,
    input  logic [511:0] rise_ps,     // delay from the batch, 16 bits per bit and slot
    input  logic [511:0] fall_ps,
    input  logic [511:0] word_ps,
    input  logic [255:0] words,       // 8 bits per bit and slot
    input  logic [15:0]  div_hold,    // dividers in reset
    output logic [15:0]  wclk,
    output logic [127:0] rx_word
);

    logic [15:0] divided = '0;

    assign wclk = divided & ~div_hold;

    // SCHEDULED EDGES AND WORDS
    // Intra-assignment delays queue every event, so a batch can land while the last one is still pending.
    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : lane
        for (genvar slot = 0; slot < 2; slot++) begin : slots
            localparam int FIELD = 2 * bit_index + slot;

            always @(go) begin
                if (rise_en[FIELD])
                    divided[bit_index] <= #(rise_ps[16*FIELD +: 16] / 1000.0) 1'b1;
                if (fall_en[FIELD])
                    divided[bit_index] <= #(fall_ps[16*FIELD +: 16] / 1000.0) 1'b0;
                if (word_en[FIELD])
                    rx_word[8*bit_index +: 8] <= #(word_ps[16*FIELD +: 16] / 1000.0) words[8*FIELD +: 8];
            end
        end
    end

    initial rx_word = '0;

endmodule
