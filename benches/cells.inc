.include ../spice/clasp_bias.spice
.include ../spice/clasp_trim.spice
.include ../spice/clasp_mode.spice
.include ../spice/clasp_core.spice
.include ../spice/clasp_buffer.spice
