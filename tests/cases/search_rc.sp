* RC low-pass whose capacitor follows the trim code
.param code=7 unit=59.91p
Vsignal IN 0 dc 0 ac 1
Rladder IN OUT 10k
Cladder OUT 0 {(24+code)*unit}
