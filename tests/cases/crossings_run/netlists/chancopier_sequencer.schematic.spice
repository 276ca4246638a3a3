* schematic of the case
