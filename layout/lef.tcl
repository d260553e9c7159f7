set cell [lindex $argv end]
gds read build/gds/$cell.gds
load $cell
select top cell

# Every label on metal becomes a pin on that metal; all other metal is hidden under obstructions.
port makeall
lef write build/lef/$cell.lef -hide
quit -noprompt
