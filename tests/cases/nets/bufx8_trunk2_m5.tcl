# BUFx8 trunk on M5 with an M4 branch and an M5 branch
topology trunk
driver {cell BUFx8_ASAP7_75t_SL pin Y}
segments {
    {from driver to split layer M5 length 150}
    {from split to short layer M4 length 20}
    {from split to long layer M5 length 90}
}
receivers {
    short {cell INVx1_ASAP7_75t_R pin A}
    long {cell NAND2x2_ASAP7_75t_L pin B}
}
