# the U-wire inverter with its polygons written in reverse order, so that the
# Y label sits on the column that Read meets last
stick = "inv_u_wire.stick.toml"
reverse = true
