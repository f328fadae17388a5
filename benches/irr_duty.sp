Quirnel irr at the clk2x duty that the run sets, one mismatch sample a run
.include irr_tone.sp
.end
