* supply held at vdd, en raised after the clock's first two rising edges
.param enable_at=2.2u

Vsup sup 0 {vdd}
Venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+20n} {vdd})
Renable enable_source en 1k
