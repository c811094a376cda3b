# Line driven by FAx1, which the nets leave out
topology line
driver {cell FAx1_ASAP7_75t_L pin CON}
segments {
    {from driver to far layer M2 length 10}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
