* ENABLE AT 10 US, a real edge through 1 kOhm
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_src en 1k
