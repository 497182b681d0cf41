* ------------------------------------------------------------------------------
* trim.spice  Chosen trim code and the trim pin drivers
* ------------------------------------------------------------------------------

* Code 4 is the transistor two-tone optimum at tt (Trim sweep at tt). It is
* held at every corner.
.param trim_code = 4

.param trim_bit2 = {floor(trim_code/4)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}

* static CMOS levels that follow the supply, through a driver's output resistance
Btrim2  trim2_drv  0  v = v(vdd)*{trim_bit2}
Btrim1  trim1_drv  0  v = v(vdd)*{trim_bit1}
Btrim0  trim0_drv  0  v = v(vdd)*{trim_bit0}
Rtrim2  trim2_drv  trim2  1k
Rtrim1  trim1_drv  trim1  1k
Rtrim0  trim0_drv  trim0  1k
