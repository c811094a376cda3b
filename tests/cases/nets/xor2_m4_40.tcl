# XOR2 into 40 um of M4 and an AOI22 A1 input
topology line
driver {cell XOR2xp5_ASAP7_75t_R pin Y}
segments {
    {from driver to far layer M4 length 40}
}
receivers {
    far {cell AOI22x1_ASAP7_75t_SL pin A1}
}
