* sensor bench model
* the sensor is a MEMS part bonded on the die, outside the kit, so its capacitors are plain
.subckt sensor x drvs vss p_mmhg=0
csense x drvs {1.6p + 2.2f*p_mmhg}
cpar x vss 0.91p
.ends
