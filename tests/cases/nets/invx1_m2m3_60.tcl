# Inverter line that climbs from M2 to M3
topology line
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to up layer M2 length 12.5}
    {from up to far layer M3 length 47.5}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
