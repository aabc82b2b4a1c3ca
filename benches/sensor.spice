* sensor bench model
* the sensor is a MEMS part bonded on the die, outside the kit, so its capacitors are plain
* base is the capacitance at 0 mmHg, 1.6 pF but for the sensor-spread runs
.subckt sensor x drvs vss p_mmhg=0 base=1.6p
csense x drvs {base + 2.2f*p_mmhg}
cpar x vss 0.91p
.ends
