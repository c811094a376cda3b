# Line with a ring of two segments that the driver never reaches
topology line
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to far layer M2 length 10}
    {from ring_a to ring_b layer M3 length 4}
    {from ring_b to ring_a layer M3 length 4}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
