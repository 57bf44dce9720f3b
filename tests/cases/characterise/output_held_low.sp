* Fixture lines that hold a gate bench's output near ground
*
* A 1 ohm resistor from the output to ground leaves the output far below its
* rail after the edge that should raise it, so no rising crossing is found.
rheld y_dut 0 1
