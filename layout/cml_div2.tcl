# cml_div2 layout

source [file join [file dirname [info script]] cml_divider.tcl]
cml_divider::draw cml_div2 inp inn {master {mp mn} slave {outp outn}} {slave} nbias
cml_divider::write cml_div2 build/layout
quit -noprompt
