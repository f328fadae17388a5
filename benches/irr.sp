Quirnel irr: image rejection at mid code, one mismatch sample a run
.include irr_tone.sp
.param duty=0.5
.end
