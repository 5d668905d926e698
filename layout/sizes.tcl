# ==============================================================================
# sizes.tcl    Device sizes for the layout script
# ==============================================================================
# Generated from design/ddcc.sizes.toml by: python3 -m mikbody emit

set size(input.w) 12
set size(input.l) 20
set size(input.nf) 2
set size(replica.w) 8
set size(replica.l) 20
set size(replica.nf) 2
set size(load.w) 20
set size(load.l) 20
set size(load.nf) 2
set size(xstage.w) 8
set size(xstage.w_z) 8.06
set size(xstage.l) 8
set size(xstage.nf) 3
set size(source.w) 8
set size(source.w_z) 8.06
set size(source.l) 4
set size(source.nf) 9
set size(nbias.w) 2
set size(nbias.l) 4
set size(sink.w) 2
set size(sink.l) 20
set size(sink.nf) 1
set size(sink_b.w) 1
set size(sink_b.l) 20
set size(fixed.w) 4
set size(fixed.l) 4
set size(loop.w) 1
set size(loop.l) 8
set size(excess.w) 2
set size(excess.l) 6
set size(excess.nf) 2
set size(mibd.resistor_l) 2000
set size(mibd.capacitor) 22
set size(compensation.capacitor) 50
