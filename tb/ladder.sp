ladder taps
.include ../ip/ladder.spice
vrp vrefp 0 2.15
vrn vrefn 0 1.15
xdut vrefp vrefn hi mid lo 0 ladder
.control
op
print v(hi) v(mid) v(lo) -i(vrp)
.endc
.end
