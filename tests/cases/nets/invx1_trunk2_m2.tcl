# Inverter trunk on M2 with two unequal branches
topology trunk
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to split layer M2 length 20}
    {from split to near layer M2 length 5}
    {from split to far layer M2 length 35}
}
receivers {
    near {cell INVx1_ASAP7_75t_R pin A}
    far {cell NAND2x2_ASAP7_75t_L pin B}
}
