Quirnel irr_gaintrim: irr at mid code, then again at the gain code chosen from the mid-code ratio
.include irr_tone.sp
.param duty=0.5

* GAIN TRIM
* irr_tone's control block runs the mid-code transient first and writes irr.txt and irr.par.
* quirnel.gaincode then reads that record and bbamp_gain's table for this corner (the file named
* by QUIRNEL_GAIN_TABLE), and writes gain_code.ctl, an *ng_script whose one line is an alterparam.
* Sourcing it sets the code in this run, so the next transient keeps the sample's mismatch. On
* any failure the script is missing and the source stops the run.
* With --check it scales the table by the change that the receiver really made and writes
* gain_check.ctl, which moves to the neighbouring code only if that should leave less ratio.
.control
shell PYTHONPATH=$ROOT python3 -m quirnel.gaincode .
source gain_code.ctl
reset
tran 5p $&stop 0 10p
wrdata irr_gain.txt v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)

shell PYTHONPATH=$ROOT python3 -m quirnel.gaincode --check .
source gain_check.ctl
if neighbour
  reset
  tran 5p $&stop 0 10p
  wrdata irr_neighbour.txt v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
end
.endc
.end
