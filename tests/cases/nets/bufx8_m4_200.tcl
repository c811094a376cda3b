# BUFx8 into 200 um of M4 and a NAND2 B input
topology line
driver {cell BUFx8_ASAP7_75t_SL pin Y}
segments {
    {from driver to far layer M4 length 200}
}
receivers {
    far {cell NAND2x2_ASAP7_75t_L pin B}
}
