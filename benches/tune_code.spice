* ---------------------------------------------------------------------------
* tune_code.spice   tune pins driven from a code
* ---------------------------------------------------------------------------
* Each bit follows the bench supply, ramp included, through 1 kohm.

.subckt tune_code tune0 tune1 tune2 vdd code=4
ebit0  bit0  0      vdd 0  {code - 2*floor(code/2)}
rbit0  bit0  tune0  1k
ebit1  bit1  0      vdd 0  {floor(code/2) - 2*floor(code/4)}
rbit1  bit1  tune1  1k
ebit2  bit2  0      vdd 0  {floor(code/4)}
rbit2  bit2  tune2  1k
.ends tune_code
