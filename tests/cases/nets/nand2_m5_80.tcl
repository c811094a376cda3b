# NAND2 into 80 um of M5 and an AOI22 A2 input
topology line
driver {cell NAND2x2_ASAP7_75t_L pin Y}
segments {
    {from driver to far layer M5 length 80}
}
receivers {
    far {cell AOI22x1_ASAP7_75t_SL pin A2}
}
