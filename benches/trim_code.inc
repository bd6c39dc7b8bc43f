* Trim code on the pins, two's complement, loaded at 200 us while the flag is still low
* The pins rise after the supply, so that none of them feeds the part through its diffusions.
.param code=0
.param offset={code < 0 ? code + 32 : code}
.param bit4={floor(offset/16)} bit3={floor(offset/8) - 2*floor(offset/16)}
.param bit2={floor(offset/4) - 2*floor(offset/8)} bit1={floor(offset/2) - 2*floor(offset/4)}
.param bit0={offset - 2*floor(offset/2)}
vtrim4 trim4_drive 0 pwl(0 0 150u 0 {150u+100n} {bit4*vdd})
vtrim3 trim3_drive 0 pwl(0 0 150u 0 {150u+100n} {bit3*vdd})
vtrim2 trim2_drive 0 pwl(0 0 150u 0 {150u+100n} {bit2*vdd})
vtrim1 trim1_drive 0 pwl(0 0 150u 0 {150u+100n} {bit1*vdd})
vtrim0 trim0_drive 0 pwl(0 0 150u 0 {150u+100n} {bit0*vdd})
vload load_drive 0 pwl(0 0 200u 0 {200u+100n} {vdd} 220u {vdd} {220u+100n} 0)
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
rtrim_load load_drive trim_load 1k
