* trim code from bit3 to bit0, 0000 unless a deck alters them
.param bit3=0 bit2=0 bit1=0 bit0=0
vtrim3 trim3_drive 0 {bit3 * vccd}
vtrim2 trim2_drive 0 {bit2 * vccd}
vtrim1 trim1_drive 0 {bit1 * vccd}
vtrim0 trim0_drive 0 {bit0 * vccd}

* control pins through 1 kohm, en_drive set by each deck
ren en_drive en 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* 5 pF and the next stage on vref, whose supply is its own so idd leaves it out
vload vload 0 3.3
xload vref vload 0 vref_load
