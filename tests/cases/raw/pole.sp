Single pole of 1 kohm and 159.15 pF

iin 0 a dc 0 ac 1
r1 a 0 1k
c1 a 0 159.15p

.control
set filetype=ascii
ac dec 2 100k 10meg
write pole.raw v(a)
.endc
.end
