* divider.sp   ASCII raw file of a divider for tests/measure.test
V1 a 0 1
R1 a x.b 1k
R2 x.b 0 1k
.control
dc V1 0 1 0.5
set filetype=ascii
write divider.raw
.endc
.end
