# cml_quad_div2 layout

source [file join [file dirname [info script]] cml_divider.tcl]
cml_divider::draw cml_quad_div2 inp inn {master {ip in} slave {qp qn}} {master slave} nbias
cml_divider::write cml_quad_div2 build/layout
quit -noprompt
