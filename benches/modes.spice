* ------------------------------------------------------------------------------
* modes.spice  Enable and gain-step pin drivers
* ------------------------------------------------------------------------------

.param en_level       = 1
.param gain_low_level = 0

* static CMOS levels that follow the supply, through a driver's output resistance
Ben        en_drv        0         v = v(vdd)*{en_level}
Bgain_low  gain_low_drv  0         v = v(vdd)*{gain_low_level}
Ren        en_drv        en        1k
Rgain_low  gain_low_drv  gain_low  1k
