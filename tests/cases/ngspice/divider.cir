* Divider for the session tests, 1 V across two 1 kOhm resistors
*
* A session loads this circuit once and runs control lines on it as the tests
* send them.

v1 top 0 pwl(0 0 1n 1)
r1 top middle 1k
r2 middle 0 1k
.end
