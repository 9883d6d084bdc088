# Phenda calibration logic pins

# Group clk and the DAC outputs on the top edge
# The DAC gate drives its 8 flops without a clock tree, so they must sit close to the gate and to
# their ports, or the wire on the gated clock slows the DAC outputs past their budget.
set_io_pin_constraint -region top:* -group \
  -pin_names {clk code[0] code[1] code[2] code[3] code[4] code[5] swap short_en cmp_en}
