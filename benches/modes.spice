* ------------------------------------------------------------------------------
* modes.spice  Enable and gain-step pin drivers
* ------------------------------------------------------------------------------

* active and high gain unless a bench sets otherwise
.param en_level       = 1
.param gain_low_level = 0

* static CMOS levels that follow the supply, through a driver's output resistance
Ben   en_drv        0  v = v(vdd)*{en_level}
Bgl   gain_low_drv  0  v = v(vdd)*{gain_low_level}
Ren   en_drv        en        1k
Rgl   gain_low_drv  gain_low  1k
