* cells as signoff writes them, core from its schematic
.subckt core vdda vss vrst col
xpix vdda vss vrst col pixel
.ends core
.subckt pixel vdda vss vrst out
.ends pixel
