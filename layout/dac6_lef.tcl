# Bectil macro LEF abstract

gds read build/layout/dac6.gds
load dac6
select top cell

# pin directions and uses
foreach name {D0 D1 D2 D3 D4 D5 IBIAS} {
    port $name class input
}
port IOUT class output
port VDD class inout
port VDD use power
port VSS class inout
port VSS use ground

lef write build/layout/dac6.lef -hide
quit -noprompt
