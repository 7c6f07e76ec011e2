* regtap channel for the sequencing decks

* clock and enable buffered on VDDL, so both stop while VDDL is absent
xdrv_clk clk clk_b vddl 0 sg13g2_buf_1
xdrv_en en en_b vddl 0 sg13g2_buf_1

.include ../benches/channel.inc
