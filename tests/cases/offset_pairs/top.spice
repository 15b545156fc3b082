* two places of the extracted pair and one of the schematic chain
.subckt top A B OUT OUTB VDD VSS
xleft A B OUT OUTB VDD VSS pair
xright B A OUTB OUT VDD VSS pair
.ends
