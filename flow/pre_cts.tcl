# The phases reach the latch gates only through logic, so there is no tree to build.
# Skip every net: TritonCTS otherwise buffers the gating logic and then crashes while
# balancing latency across it.
set names {}
foreach net [get_nets *] {
  lappend names [get_full_name $net]
}
set_cts_config -skip_nets $names
