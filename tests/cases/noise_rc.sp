known RC for the noise estimate, 1 kohm and 1.5 pF at 27 C
.options num_threads=1
.subckt switch a b
r1 a b 1k
.ends
vdrive in 0 dc 0 ac 1
x1 in out switch
c1 out 0 1.5p
rhold out 0 1e12 noisy=0
.control
option temp=27
noise v(out) vdrive dec 20 1 1e11 1000
print all
.endc
.end
