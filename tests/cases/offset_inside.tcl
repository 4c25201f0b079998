# test case: D A B B A D with xa2 moved 9 nm, its centroid 4.5 nm off, just inside the tolerance
drc off
load clqc_pair
if {[catch {
# row
box values 0.000um 0.000um 0.000um 0.000um
magic::gencell sg13g2::sg13_hv_pmos xd1 w 10 l 1 nf 6 guard 0 doports 0
box values 9.820um 0.000um 9.820um 0.000um
magic::gencell sg13g2::sg13_hv_pmos xa1 w 10 l 1 nf 6 guard 0 doports 0
box values 19.640um 0.000um 19.640um 0.000um
magic::gencell sg13g2::sg13_hv_pmos xb1 w 10 l 1 nf 6 guard 0 doports 0
box values 29.460um 0.000um 29.460um 0.000um
magic::gencell sg13g2::sg13_hv_pmos xb2 w 10 l 1 nf 6 guard 0 doports 0
box values 39.289um 0.000um 39.289um 0.000um
magic::gencell sg13g2::sg13_hv_pmos xa2 w 10 l 1 nf 6 guard 0 doports 0
box values 49.100um 0.000um 49.100um 0.000um
magic::gencell sg13g2::sg13_hv_pmos xd2 w 10 l 1 nf 6 guard 0 doports 0
# end of row
box values 0um 0um 1um 1um
paint m3
} message]} {
    puts stdout "HULQ-ERROR: $message"
}
