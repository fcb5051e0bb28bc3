citep whole circuit, enable low for three periods and high for nine
.include harness.spice

.param en_start=0 ten=3n

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vss) v(trig_src)
* an operating point of its own first: the transient's own one fails at ss_cold, where the first
* newton step gives the npn13G2 thermal nodes nan, and it then starts from this solution
op
tran 1p 13n 0 5p
wrdata function.txt v(out) v(vss) v(trig_src)
.endc
.end
