# Inverter line routed on M1
topology line
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to far layer M1 length 4}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
