.subckt wire_estimate sum inm out c2l vss
xwire_sum sum vss cparasitic c=30f
xwire_inm inm vss cparasitic c=10f
xwire_out out vss cparasitic c=40f
xwire_c2l c2l vss cparasitic c=30f
.ends wire_estimate
