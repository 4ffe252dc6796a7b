conv_temp: whole circuit, 8-bit temperature-mode conversion after a START that leaves humidity mode
.param mode_before=1 mode_after=0
.include conv.inc
.end
