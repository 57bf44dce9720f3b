* Transient that ngspice gives up on halfway
*
* The behavioural current jumps by 2 A when v(x) crosses 0.5 V, which no time
* step can follow, so ngspice gives up at 5 ns of 10 ns. The measure at 2 ns
* still prints, as it would over the shortened window of a real bench.

i1 0 x pwl(0 0 10n 1)
r1 x 0 1
b1 x 0 i = v(x) > 0.5 ? 2 : 0

.control
tran 10p 10n
echo "lullclock early begin"
let early_final_time = time[length(time) - 1]
print early_final_time
meas tran x_early find v(x) at=2n
meas tran x_late find v(x) at=8n
echo "lullclock early end"
.endc
.end
