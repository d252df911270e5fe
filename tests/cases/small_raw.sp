* small transient written as a binary raw file for the reader tests
v1 in 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 100f
.tran 10p 2n
.control
set num_threads=1
set filetype=binary
run
write small.raw v(in) v(out)
.endc
.end
