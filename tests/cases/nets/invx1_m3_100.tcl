# INVx1 into 100 um of M3 and one inverter
topology line
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to far layer M3 length 100}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
