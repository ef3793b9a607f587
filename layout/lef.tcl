# Abstract of one drawn block: every port of its top cell is a pin, and the
# rest of the metal is obstruction. It reads the GDS that Magic wrote, before
# the resistor implants, because Magic no longer finds the ports in KLayout's
# copy and would make every net label a pin.
set cell $env(LEF_CELL)
gds readonly true
gds read ${cell}_magic.gds
load $cell
select top cell
lef write ../lef/$cell.lef -hide
quit -noprompt
