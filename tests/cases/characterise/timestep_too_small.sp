* Fixture lines that make ngspice give up partway through a timing run
*
* The behavioural current jumps by 2 A when v(stall) crosses 0.5 V, which no
* time step can follow, so the analysis stops at 5 ns.
istall 0 stall pwl(0 0 10n 1)
rstall stall 0 1
bstall stall 0 i = v(stall) > 0.5 ? 2 : 0
