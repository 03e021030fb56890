# picture: the drawn buffer as a PNM, for doc/layout.png
gds read arnica_slew.gds
load arnica_slew
select top cell
expand
plot pnm arnica_slew.pnm 1600
quit -noprompt
