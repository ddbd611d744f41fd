Demo bench that writes one curve
.control
wrdata curve_demo.txt vout_v
.endc
.end
