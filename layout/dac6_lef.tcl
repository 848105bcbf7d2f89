# Bectil macro LEF abstract

gds read build/layout/dac6.gds
load dac6
select top cell

# pin directions and uses
foreach name {D0 D1 D2 D3 D4 D5 IBIAS} {
    port $name class input
}
port IOUT class output
port IBIAS use analog
port IOUT use analog
port VDD class inout
port VDD use power
port VSS class inout
port VSS use ground

lef write build/layout/dac6.lef -hide

# Drop NOWIREEXTENSIONATPIN, which Magic writes although LEF 5.6 made it
# obsolete and OpenROAD warns on it
set path build/layout/dac6.lef
set file [open $path r]
set lines [split [read $file] "\n"]
close $file
set file [open $path w]
puts -nonewline $file [join [lsearch -all -inline -not -regexp $lines {^\s*NOWIREEXTENSIONATPIN\M}] "\n"]
close $file

quit -noprompt
