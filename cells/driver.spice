* bottom-plate driver, split-gate inverter between the references
.subckt driver p_on_n n_on out vrefp vrefn vdd vss units=1 wiring=0
* Widths scale with the load, in units of 38 fF: the units driven and the bit line's own wiring from
* the extracted array. A single-unit MSB bit sees its whole unit and its TG drain, not a series pair
* as bit 7 does, so bit 4 sets the size per unit of load.
* 5.1 kohm per unit from vrefp, 3080 ohm um at ss (driver_ron)
xp out p_on_n vrefp vdd sg13_lv_pmos w={(units + wiring/38e-15)*0.6u} l=0.13u
* 4.1 kohm per unit to vrefn, 2046 ohm um at ss (driver_ron)
xn out n_on vrefn vss sg13_lv_nmos w={(units + wiring/38e-15)*0.5u} l=0.13u
.ends driver
