# LEF of the macro from its built GDS
# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/lef.tcl, with LEF_GDS and LEF_OUT set.
gds readonly true
gds read $::env(LEF_GDS)
load refbuf

# the top cell's labels are its pins; everything else is an obstruction
select top cell
port makeall
lef write $::env(LEF_OUT) -hide
quit -noprompt
