conv_hum: whole circuit, 8-bit humidity-mode conversion after a START that leaves temperature mode
.param mode_before=0 mode_after=1
.include conv.inc
.end
