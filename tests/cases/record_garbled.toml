[cell
drain_current_ma = 15.0
[cell.common_source]
device = "sg13_lv_nmos"
width_um = 200.0 um
