# ------------------------------------------------------------------------------
# array_layout.tcl   Layout of the cayef_array capacitor and switch core
# ------------------------------------------------------------------------------

# ==============================================================================
# Switches
# ==============================================================================

# instance, device, W, L and fingers as in spice/cayef_array.spice, then the
# drain, gate, source and body nets
set switches {
    MXIP1   nfet_01v8_lvt     16   0.5  4  bxp      p1       inp      vss
    MXIP2   pfet_01v8_lvt     16  0.35  4  bxp      p1_b     inp      vdd
    MXIN1   nfet_01v8_lvt     16   0.5  4  bxn      p1       inn      vss
    MXIN2   pfet_01v8_lvt     16  0.35  4  bxn      p1_b     inn      vdd
    MXS1    nfet_01v8_lvt      8   0.5  2  bxp      p2       bxn      vss
    MXS2    pfet_01v8_lvt      8  0.35  2  bxp      p2_b     bxn      vdd
    MR1P1   nfet_01v8_lvt     12   0.5  2  s1p      rst1     vop      vss
    MR1P2   pfet_01v8_lvt     12  0.35  2  s1p      rst1_b   vop      vdd
    MR1N1   nfet_01v8_lvt     12   0.5  2  s1n      rst1     von      vss
    MR1N2   pfet_01v8_lvt     12  0.35  2  s1n      rst1_b   von      vdd
    M2EP1   nfet_01v8_lvt     32   0.5  8  b2ep     p1       eon      vss
    M2EP2   pfet_01v8_lvt     32  0.35  8  b2ep     p1_b     eon      vdd
    M2EN1   nfet_01v8_lvt     32   0.5  8  b2en     p1       eop      vss
    M2EN2   pfet_01v8_lvt     32  0.35  8  b2en     p1_b     eop      vdd
    M2ES1   nfet_01v8_lvt     16   0.5  4  b2ep     p2       b2en     vss
    M2ES2   pfet_01v8_lvt     16  0.35  4  b2ep     p2_b     b2en     vdd
    MATP1   nfet_01v8_lvt     16   0.5  4  tap      sat      s1p      vss
    MATP2   pfet_01v8_lvt     16  0.35  4  tap      sat_b    s1p      vdd
    MATN1   nfet_01v8_lvt     16   0.5  4  tan      sat      s1n      vss
    MATN2   pfet_01v8_lvt     16  0.35  4  tan      sat_b    s1n      vdd
    MASP1   nfet_01v8_lvt     16   0.5  4  bap      sas      eop      vss
    MASP2   pfet_01v8_lvt     16  0.35  4  bap      sas_b    eop      vdd
    MASN1   nfet_01v8_lvt     16   0.5  4  ban      sas      eon      vss
    MASN2   pfet_01v8_lvt     16  0.35  4  ban      sas_b    eon      vdd
    MADS1   nfet_01v8_lvt      8   0.5  2  bap      sad      ban      vss
    MADS2   pfet_01v8_lvt      8  0.35  2  bap      sad_b    ban      vdd
    MBTP1   nfet_01v8_lvt     16   0.5  4  tbp      sbt      s1p      vss
    MBTP2   pfet_01v8_lvt     16  0.35  4  tbp      sbt_b    s1p      vdd
    MBTN1   nfet_01v8_lvt     16   0.5  4  tbn      sbt      s1n      vss
    MBTN2   pfet_01v8_lvt     16  0.35  4  tbn      sbt_b    s1n      vdd
    MBSP1   nfet_01v8_lvt     16   0.5  4  bbp      sbs      eop      vss
    MBSP2   pfet_01v8_lvt     16  0.35  4  bbp      sbs_b    eop      vdd
    MBSN1   nfet_01v8_lvt     16   0.5  4  bbn      sbs      eon      vss
    MBSN2   pfet_01v8_lvt     16  0.35  4  bbn      sbs_b    eon      vdd
    MBDS1   nfet_01v8_lvt      8   0.5  2  bbp      sbd      bbn      vss
    MBDS2   pfet_01v8_lvt      8  0.35  2  bbp      sbd_b    bbn      vdd
    MFRP1   nfet_01v8_lvt      1   0.5  1  ftp      rst1     s1p      vss
    MFRP2   pfet_01v8_lvt      1  0.35  1  ftp      rst1_b   s1p      vdd
    MFRN1   nfet_01v8_lvt      1   0.5  1  ftn      rst1     s1n      vss
    MFRN2   pfet_01v8_lvt      1  0.35  1  ftn      rst1_b   s1n      vdd
    MFXP1   nfet_01v8_lvt      1   0.5  1  bfp      p1       eon      vss
    MFXP2   pfet_01v8_lvt      1  0.35  1  bfp      p1_b     eon      vdd
    MFXN1   nfet_01v8_lvt      1   0.5  1  bfn      p1       eop      vss
    MFXN2   pfet_01v8_lvt      1  0.35  1  bfn      p1_b     eop      vdd
    MFXS1   nfet_01v8_lvt      1   0.5  1  bfp      p2       bfn      vss
    MFXS2   pfet_01v8_lvt      1  0.35  1  bfp      p2_b     bfn      vdd
    MI0N    nfet_01v8       0.42     1  1  trim0_b  trim0    vss      vss
    MI0P    pfet_01v8_hvt   0.42     1  1  trim0_b  trim0    vdd      vdd
    MI1N    nfet_01v8       0.42     1  1  trim1_b  trim1    vss      vss
    MI1P    pfet_01v8_hvt   0.42     1  1  trim1_b  trim1    vdd      vdd
    MI2N    nfet_01v8       0.42     1  1  trim2_b  trim2    vss      vss
    MI2P    pfet_01v8_hvt   0.42     1  1  trim2_b  trim2    vdd      vdd
    MI3N    nfet_01v8       0.42     1  1  trim3_b  trim3    vss      vss
    MI3P    pfet_01v8_hvt   0.42     1  1  trim3_b  trim3    vdd      vdd
    MT0P1   nfet_01v8_lvt      1   0.5  1  bt0p     p1       mt0p     vss
    MT0P2   pfet_01v8_lvt      1  0.35  1  bt0p     p1_b     mt0p     vdd
    MT0P3   nfet_01v8_lvt      1   0.5  1  mt0p     trim0    eon      vss
    MT0P4   pfet_01v8_lvt      1  0.35  1  mt0p     trim0_b  eon      vdd
    MT0P5   nfet_01v8_lvt      1   0.5  1  mt0p     trim0_b  eop      vss
    MT0P6   pfet_01v8_lvt      1  0.35  1  mt0p     trim0    eop      vdd
    MT0N1   nfet_01v8_lvt      1   0.5  1  bt0n     p1       mt0n     vss
    MT0N2   pfet_01v8_lvt      1  0.35  1  bt0n     p1_b     mt0n     vdd
    MT0N3   nfet_01v8_lvt      1   0.5  1  mt0n     trim0    eop      vss
    MT0N4   pfet_01v8_lvt      1  0.35  1  mt0n     trim0_b  eop      vdd
    MT0N5   nfet_01v8_lvt      1   0.5  1  mt0n     trim0_b  eon      vss
    MT0N6   pfet_01v8_lvt      1  0.35  1  mt0n     trim0    eon      vdd
    MT0S1   nfet_01v8_lvt      1   0.5  1  bt0p     p2       bt0n     vss
    MT0S2   pfet_01v8_lvt      1  0.35  1  bt0p     p2_b     bt0n     vdd
    MT1P1   nfet_01v8_lvt      1   0.5  1  bt1p     p1       mt1p     vss
    MT1P2   pfet_01v8_lvt      1  0.35  1  bt1p     p1_b     mt1p     vdd
    MT1P3   nfet_01v8_lvt      1   0.5  1  mt1p     trim1    eon      vss
    MT1P4   pfet_01v8_lvt      1  0.35  1  mt1p     trim1_b  eon      vdd
    MT1P5   nfet_01v8_lvt      1   0.5  1  mt1p     trim1_b  eop      vss
    MT1P6   pfet_01v8_lvt      1  0.35  1  mt1p     trim1    eop      vdd
    MT1N1   nfet_01v8_lvt      1   0.5  1  bt1n     p1       mt1n     vss
    MT1N2   pfet_01v8_lvt      1  0.35  1  bt1n     p1_b     mt1n     vdd
    MT1N3   nfet_01v8_lvt      1   0.5  1  mt1n     trim1    eop      vss
    MT1N4   pfet_01v8_lvt      1  0.35  1  mt1n     trim1_b  eop      vdd
    MT1N5   nfet_01v8_lvt      1   0.5  1  mt1n     trim1_b  eon      vss
    MT1N6   pfet_01v8_lvt      1  0.35  1  mt1n     trim1    eon      vdd
    MT1S1   nfet_01v8_lvt      1   0.5  1  bt1p     p2       bt1n     vss
    MT1S2   pfet_01v8_lvt      1  0.35  1  bt1p     p2_b     bt1n     vdd
    MT2P1   nfet_01v8_lvt      1   0.5  1  bt2p     p1       mt2p     vss
    MT2P2   pfet_01v8_lvt      1  0.35  1  bt2p     p1_b     mt2p     vdd
    MT2P3   nfet_01v8_lvt      1   0.5  1  mt2p     trim2    eon      vss
    MT2P4   pfet_01v8_lvt      1  0.35  1  mt2p     trim2_b  eon      vdd
    MT2P5   nfet_01v8_lvt      1   0.5  1  mt2p     trim2_b  eop      vss
    MT2P6   pfet_01v8_lvt      1  0.35  1  mt2p     trim2    eop      vdd
    MT2N1   nfet_01v8_lvt      1   0.5  1  bt2n     p1       mt2n     vss
    MT2N2   pfet_01v8_lvt      1  0.35  1  bt2n     p1_b     mt2n     vdd
    MT2N3   nfet_01v8_lvt      1   0.5  1  mt2n     trim2    eop      vss
    MT2N4   pfet_01v8_lvt      1  0.35  1  mt2n     trim2_b  eop      vdd
    MT2N5   nfet_01v8_lvt      1   0.5  1  mt2n     trim2_b  eon      vss
    MT2N6   pfet_01v8_lvt      1  0.35  1  mt2n     trim2    eon      vdd
    MT2S1   nfet_01v8_lvt      1   0.5  1  bt2p     p2       bt2n     vss
    MT2S2   pfet_01v8_lvt      1  0.35  1  bt2p     p2_b     bt2n     vdd
    MT3P1   nfet_01v8_lvt      1   0.5  1  bt3p     p1       mt3p     vss
    MT3P2   pfet_01v8_lvt      1  0.35  1  bt3p     p1_b     mt3p     vdd
    MT3P3   nfet_01v8_lvt      1   0.5  1  mt3p     trim3    eon      vss
    MT3P4   pfet_01v8_lvt      1  0.35  1  mt3p     trim3_b  eon      vdd
    MT3P5   nfet_01v8_lvt      1   0.5  1  mt3p     trim3_b  eop      vss
    MT3P6   pfet_01v8_lvt      1  0.35  1  mt3p     trim3    eop      vdd
    MT3N1   nfet_01v8_lvt      1   0.5  1  bt3n     p1       mt3n     vss
    MT3N2   pfet_01v8_lvt      1  0.35  1  bt3n     p1_b     mt3n     vdd
    MT3N3   nfet_01v8_lvt      1   0.5  1  mt3n     trim3    eop      vss
    MT3N4   pfet_01v8_lvt      1  0.35  1  mt3n     trim3_b  eop      vdd
    MT3N5   nfet_01v8_lvt      1   0.5  1  mt3n     trim3_b  eon      vss
    MT3N6   pfet_01v8_lvt      1  0.35  1  mt3n     trim3    eon      vdd
    MT3S1   nfet_01v8_lvt      1   0.5  1  bt3p     p2       bt3n     vss
    MT3S2   pfet_01v8_lvt      1  0.35  1  bt3p     p2_b     bt3n     vdd
    MVP1    nfet_01v8_lvt     16   0.5  4  bvp      p2       von      vss
    MVP2    pfet_01v8_lvt     16  0.35  4  bvp      p2_b     von      vdd
    MVN1    nfet_01v8_lvt     16   0.5  4  bvn      p2       vop      vss
    MVN2    pfet_01v8_lvt     16  0.35  4  bvn      p2_b     vop      vdd
    MVS1    nfet_01v8_lvt      8   0.5  2  bvp      p1       bvn      vss
    MVS2    pfet_01v8_lvt      8  0.35  2  bvp      p1_b     bvn      vdd
    MR2P1   nfet_01v8_lvt     12   0.5  2  s2p      rst2     eop      vss
    MR2P2   pfet_01v8_lvt     12  0.35  2  s2p      rst2_b   eop      vdd
    MR2N1   nfet_01v8_lvt     12   0.5  2  s2n      rst2     eon      vss
    MR2N2   pfet_01v8_lvt     12  0.35  2  s2n      rst2_b   eon      vdd
    MD0P1   pfet_01v8          3  0.15  1  d0p      dhp0     refp     vdd
    MD0P2   nfet_01v8          1  0.15  1  d0p      dlp0     refn     vss
    MD0N1   pfet_01v8          3  0.15  1  d0n      dhn0     refp     vdd
    MD0N2   nfet_01v8          1  0.15  1  d0n      dln0     refn     vss
    MD0S1   nfet_01v8_lvt      1   0.5  1  d0p      p2       d0n      vss
    MD0S2   pfet_01v8_lvt      1  0.35  1  d0p      p2_b     d0n      vdd
    MD1P1   pfet_01v8          3  0.15  1  d1p      dhp1     refp     vdd
    MD1P2   nfet_01v8          1  0.15  1  d1p      dlp1     refn     vss
    MD1N1   pfet_01v8          3  0.15  1  d1n      dhn1     refp     vdd
    MD1N2   nfet_01v8          1  0.15  1  d1n      dln1     refn     vss
    MD1S1   nfet_01v8_lvt      1   0.5  1  d1p      p2       d1n      vss
    MD1S2   pfet_01v8_lvt      1  0.35  1  d1p      p2_b     d1n      vdd
    MD2P1   pfet_01v8          3  0.15  1  d2p      dhp2     refp     vdd
    MD2P2   nfet_01v8          1  0.15  1  d2p      dlp2     refn     vss
    MD2N1   pfet_01v8          3  0.15  1  d2n      dhn2     refp     vdd
    MD2N2   nfet_01v8          1  0.15  1  d2n      dln2     refn     vss
    MD2S1   nfet_01v8_lvt      1   0.5  1  d2p      p2       d2n      vss
    MD2S2   pfet_01v8_lvt      1  0.35  1  d2p      p2_b     d2n      vdd
    MD3P1   pfet_01v8          3  0.15  1  d3p      dhp3     refp     vdd
    MD3P2   nfet_01v8          1  0.15  1  d3p      dlp3     refn     vss
    MD3N1   pfet_01v8          3  0.15  1  d3n      dhn3     refp     vdd
    MD3N2   nfet_01v8          1  0.15  1  d3n      dln3     refn     vss
    MD3S1   nfet_01v8_lvt      1   0.5  1  d3p      p2       d3n      vss
    MD3S2   pfet_01v8_lvt      1  0.35  1  d3p      p2_b     d3n      vdd
    MD4P1   pfet_01v8          3  0.15  1  d4p      dhp4     refp     vdd
    MD4P2   nfet_01v8          1  0.15  1  d4p      dlp4     refn     vss
    MD4N1   pfet_01v8          3  0.15  1  d4n      dhn4     refp     vdd
    MD4N2   nfet_01v8          1  0.15  1  d4n      dln4     refn     vss
    MD4S1   nfet_01v8_lvt      1   0.5  1  d4p      p2       d4n      vss
    MD4S2   pfet_01v8_lvt      1  0.35  1  d4p      p2_b     d4n      vdd
    MD5P1   pfet_01v8          3  0.15  1  d5p      dhp5     refp     vdd
    MD5P2   nfet_01v8          1  0.15  1  d5p      dlp5     refn     vss
    MD5N1   pfet_01v8          3  0.15  1  d5n      dhn5     refp     vdd
    MD5N2   nfet_01v8          1  0.15  1  d5n      dln5     refn     vss
    MD5S1   nfet_01v8_lvt      1   0.5  1  d5p      p2       d5n      vss
    MD5S2   pfet_01v8_lvt      1  0.35  1  d5p      p2_b     d5n      vdd
    MD6P1   pfet_01v8          3  0.15  1  d6p      dhp6     refp     vdd
    MD6P2   nfet_01v8          1  0.15  1  d6p      dlp6     refn     vss
    MD6N1   pfet_01v8          3  0.15  1  d6n      dhn6     refp     vdd
    MD6N2   nfet_01v8          1  0.15  1  d6n      dln6     refn     vss
    MD6S1   nfet_01v8_lvt      1   0.5  1  d6p      p2       d6n      vss
    MD6S2   pfet_01v8_lvt      1  0.35  1  d6p      p2_b     d6n      vdd
}

# switch rows, the top row above the array and the others below it
set switch_rows {
    top {
        MFRP1 MFRP2 MFRN1 MFRN2 MBTP1 MBTP2 MATP1 MATP2
        MR1P1 MR1P2 MR1N1 MR1N2 MATN1 MATN2 MBTN1 MBTN2
    }
    loop {
        MVP1 MVP2 MVS1 MVS2 MVN1 MVN2 MR2P1 MR2P2
        MASP1 MASP2 MADS1 MADS2 MASN1 MASN2 MBSP1 MBSP2 MBDS1 MBDS2 MBSN1 MBSN2
        MXIP1 MXIP2 MXS1 MXS2 MXIN1 MXIN2 M2EP1 M2EP2 M2ES1 M2ES2 M2EN1 M2EN2
        MR2N1 MR2N2
    }
    dac {
        MD0P1 MD0P2 MD0S1 MD0S2 MD0N2 MD0N1 MD1P1 MD1P2 MD1S1 MD1S2 MD1N2 MD1N1
        MD2P1 MD2P2 MD2S1 MD2S2 MD2N2 MD2N1 MD3P1 MD3P2 MD3S1 MD3S2 MD3N2 MD3N1
        MD4P1 MD4P2 MD4S1 MD4S2 MD4N2 MD4N1 MD5P1 MD5P2 MD5S1 MD5S2 MD5N2 MD5N1
        MD6P1 MD6P2 MD6S1 MD6S2 MD6N2 MD6N1
    }
    trim_low {
        MI0N MI0P MI1N MI1P MI2N MI2P MI3N MI3P
        MFXP1 MFXP2 MFXS1 MFXS2 MFXN1 MFXN2
        MT0P1 MT0P2 MT0P3 MT0P4 MT0P5 MT0P6 MT0S1 MT0S2
        MT0N1 MT0N2 MT0N3 MT0N4 MT0N5 MT0N6
        MT1P1 MT1P2 MT1P3 MT1P4 MT1P5 MT1P6 MT1S1 MT1S2
        MT1N1 MT1N2 MT1N3 MT1N4 MT1N5 MT1N6
    }
    trim_high {
        MT2P1 MT2P2 MT2P3 MT2P4 MT2P5 MT2P6 MT2S1 MT2S2
        MT2N1 MT2N2 MT2N3 MT2N4 MT2N5 MT2N6
        MT3P1 MT3P2 MT3P3 MT3P4 MT3P5 MT3P6 MT3S1 MT3S2
        MT3N1 MT3N2 MT3N3 MT3N4 MT3N5 MT3N6
    }
}

# ==============================================================================
# Unit grids
# ==============================================================================

# Main grid, 36 columns of 4 units inside a dummy ring. Each column holds one
# top-plate net, then the bottom-plate nets of rows 0 to 3 ("-" is a spare unit
# shorted to vss). Every branch but the DAC has its centroid at the centre of
# the grid; the seven DAC units of a side fill eight slots, so their centroid
# lies two columns right of it.
set main_columns {
    s2p {bvp  eop  eop  bvp}
    s2n {bvn  eon  eon  bvn}
    s2p {d0n  bvp  bvp  -}
    s2n {d0p  bvn  bvn  -}
    s2p {eop  d2n  d4n  eop}
    s2n {eon  d2p  d4p  eon}
    tap {bap  bap  bap  bap}
    tbn {bbn  bbn  bbn  bbn}
    tbp {bbp  bbp  bbp  bbp}
    tan {ban  ban  ban  ban}
    s1p {b2ep bxp  vop  b2ep}
    s1n {b2en bxn  von  b2en}
    s1p {b2ep vop  bxp  b2ep}
    s1n {b2en von  bxn  b2en}
    s1p {b2ep vop  bxp  b2ep}
    s1n {b2en von  bxn  b2en}
    s1p {b2ep bxp  vop  b2ep}
    s1n {b2en bxn  von  b2en}
    s1n {b2en bxn  von  b2en}
    s1p {b2ep bxp  vop  b2ep}
    s1n {b2en von  bxn  b2en}
    s1p {b2ep vop  bxp  b2ep}
    s1n {b2en von  bxn  b2en}
    s1p {b2ep vop  bxp  b2ep}
    s1n {b2en bxn  von  b2en}
    s1p {b2ep bxp  vop  b2ep}
    tan {ban  ban  ban  ban}
    tbp {bbp  bbp  bbp  bbp}
    tbn {bbn  bbn  bbn  bbn}
    tap {bap  bap  bap  bap}
    s2n {eon  d5p  d3p  eon}
    s2p {eop  d5n  d3n  eop}
    s2n {d6p  bvn  bvn  d1p}
    s2p {d6n  bvp  bvp  d1n}
    s2n {bvn  eon  eon  bvn}
    s2p {bvp  eop  eop  bvp}
}

# Trim grid of 2 um units, 16 columns of 5. "bridge" is the bridge unit, whose
# top plate is the summing node and whose bottom plate is ftp (ftn).
set trim_columns {
    ftp {vss  vss  vss  vss  vss}
    ftp {vss  vss  vss  vss  vss}
    ftp {vss  vss  vss  vss  vss}
    ftp {vss  vss  vss  vss  vss}
    ftp {-    bt3p bt3p bt3p bt3p}
    ftp {vss  bt3p bt3p bt3p bt3p}
    ftp {-    bt2p bt2p bt2p bt2p}
    ftp {bt1p bt1p bt0p bfp  bridge}
    ftn {bt1n bt1n bt0n bfn  bridge}
    ftn {-    bt2n bt2n bt2n bt2n}
    ftn {vss  bt3n bt3n bt3n bt3n}
    ftn {-    bt3n bt3n bt3n bt3n}
    ftn {vss  vss  vss  vss  vss}
    ftn {vss  vss  vss  vss  vss}
    ftn {vss  vss  vss  vss  vss}
    ftn {vss  vss  vss  vss  vss}
}
set bridge_top {ftp s1p ftn s1n}

# Top-plate buses above the array, lowest first. The CE columns lie outside
# the summing-node columns, so neither group's straps pass under the other's
# buses, and grounded buses part the p and n groups.
set top_buses {s1p vss s1n tan tbn vss tbp tap}
set bottom_buses {s2p s2n}

set ports {
    inp inn s1p s1n vop von s2p s2n eop eon refp refn
    dhp0 dhp1 dhp2 dhp3 dhp4 dhp5 dhp6 dlp0 dlp1 dlp2 dlp3 dlp4 dlp5 dlp6
    dhn0 dhn1 dhn2 dhn3 dhn4 dhn5 dhn6 dln0 dln1 dln2 dln3 dln4 dln5 dln6
    rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b sat sat_b sas sas_b sad sad_b
    sbt sbt_b sbs sbs_b sbd sbd_b trim3 trim2 trim1 trim0 vdd vss
}

# sort order of the tracks in a region; nets not listed follow by name
set track_order {
    refp refn inp inn bxp bxn b2ep b2en bap ban bbp bbn bvp bvn
    s1p s1n s2p s2n tap tan tbp tbn vop von eop eon ftp ftn
    rst1 rst1_b rst2 rst2_b sat sat_b sbt sbt_b sas sas_b sbs sbs_b sad sad_b
    sbd sbd_b p1 p1_b p2 p2_b
}
set summing_nodes {s1p s1n s2p s2n}
set shielded_nets [concat $summing_nodes ftp ftn]

# ==============================================================================
# Geometry
# ==============================================================================

# Pitches keep neighbouring MIM bottom plates 1.2 um apart and unrelated metal3
# 1.34 um from every capm. Lanes are the metal2 bottom-plate wires under a
# column, strap is the metal4 top-plate wire, short the via3 of a dummy and tab
# the left end of the plate's tab, all as offsets from the unit centre. The
# trim grid keeps whole tabs, because its narrow units need every lane.
set main_grid {
    size 3.72  pitch_x 5.32  pitch_y 5.92  x0 0.0    y0 0.0
    lanes {-0.1 0.5 1.1 1.7}  strap -1.3   strap_width 0.8  short 1.3  tab -0.6
}
set trim_grid {
    size 2.0   pitch_x 3.6   pitch_y 4.2   x0 -67.46 y0 4.4
    lanes {-0.75 -0.2 0.35 0.9}  strap -0.45  strap_width 0.6  short 0.7  tab -1.2
}

set top_bus_y0     35.6
set bus_pitch      3.2
set bottom_bus_y0  -6.1
set landing_y0     -11.8
set track_pitch    0.8
set feed_x0        -72.0
set feed_pitch     0.6

# the top row starts with the bridge resets, over the trim grid's ftp and ftn
# risers, and its summing-node switches then lie over the bus risers
set top_row_x      -48.0

# One riser from each top bus to the top switch row, over the E-stage columns,
# which have no strap above the array. Each bus reaches left to its own riser
# only, so no riser passes under another signal bus.
set riser_x {s1p 12.0 s1n 15.0 tan 19.0 tbn 22.0 tbp 25.0 tap 28.0}

# ==============================================================================
# Drawing helpers
# ==============================================================================

proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc mcon {x y} {
    centred li $x $y 0.17 0.17
    centred m1 $x $y 0.26 0.32
    centred mcon $x $y 0.17 0.17
}

proc via1 {x y} {
    centred m1 $x $y 0.26 0.32
    centred m2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.28 0.37
    centred m3 $x $y 0.33 0.33
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3 $x $y 0.38 0.32
    centred m4 $x $y 0.33 0.33
    centred via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    centred m4 $x $y 1.18 1.18
    centred m5 $x $y 1.6 1.6
    centred via4 $x $y 1.18 1.18
}

proc vertical {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc horizontal {layer y x0 x1 width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

# every wire end that a track must reach, by region: {net y x layer}
proc reach {net region y x {layer m2}} {
    global reaches
    dict lappend reaches $region [list $net $y $x $layer]
}

# ==============================================================================
# Capacitor grids
# ==============================================================================

# One unit. The plate's tab below the capm carries the lane via2 or the via3
# of a dummy's short, and starts right of the strap so that the strap crosses
# no bottom plate on its way past.
proc unit {grid x y} {
    set half [expr {[dict get $grid size] / 2.0}]
    rect m3 [expr {$x - $half - 0.2}] [expr {$y - $half - 0.2}] \
        [expr {$x + $half + 0.2}] [expr {$y + $half + 0.2}]
    rect m3 [expr {$x + [dict get $grid tab]}] [expr {$y - $half - 0.8}] \
        [expr {$x + $half + 0.2}] [expr {$y - $half}]
    centred mimcap $x $y [expr {2 * $half}] [expr {2 * $half}]
    centred m4 $x $y [expr {2 * $half - 0.3}] [expr {2 * $half - 0.3}]
    centred mimcc $x $y [expr {2 * $half - 0.4}] [expr {2 * $half - 0.4}]
}

proc tab_y {grid y} {
    return [expr {$y - [dict get $grid size] / 2.0 - 0.4}]
}

proc short_unit {grid x y} {
    set half [expr {[dict get $grid size] / 2.0}]
    set shortx [expr {$x + [dict get $grid short]}]
    set taby [tab_y $grid $y]
    vertical m4 $shortx [expr {$taby - 0.2}] [expr {$y - $half + 0.2}] 0.4
    via3 $shortx $taby
}

# Draws a grid with its dummy ring. Returns the exits as {net x y direction},
# the top of each column strap after it has hopped the ring on metal5.
proc draw_grid {grid columns} {
    set pitchx [dict get $grid pitch_x]
    set pitchy [dict get $grid pitch_y]
    set x0 [dict get $grid x0]
    set y0 [dict get $grid y0]
    set lanes [dict get $grid lanes]
    set strapw [dict get $grid strap_width]
    set half [expr {[dict get $grid size] / 2.0}]
    set plate [expr {$half - 0.15}]
    set count [expr {[llength $columns] / 2}]
    set rows [llength [lindex $columns 1]]
    set exits {}

    # dummy ring
    for {set column 0} {$column <= $count + 1} {incr column} {
        foreach row [list 0 [expr {$rows + 1}]] {
            set x [expr {$x0 + $column * $pitchx}]
            set y [expr {$y0 + $row * $pitchy}]
            unit $grid $x $y
            short_unit $grid $x $y
            if {$column <= $count} {
                horizontal m4 $y [expr {$x + $plate - 0.1}] [expr {$x + $pitchx - $plate + 0.1}] 0.8
            }
        }
    }
    foreach column [list 0 [expr {$count + 1}]] {
        set x [expr {$x0 + $column * $pitchx}]
        set lanex [expr {$x + [lindex $lanes 0]}]
        for {set row 0} {$row <= $rows + 1} {incr row} {
            set y [expr {$y0 + $row * $pitchy}]
            if {$row > 0 && $row <= $rows} {
                unit $grid $x $y
                short_unit $grid $x $y
            }
            via2 $lanex [tab_y $grid $y]
        }
        vertical m2 $lanex $y0 [expr {[tab_y $grid [expr {$y0 + ($rows + 1) * $pitchy}]] + 0.2}] 0.3
        reach vss landing $y0 $lanex
    }

    # active columns
    for {set index 0} {$index < $count} {incr index} {
        set top [lindex $columns [expr {2 * $index}]]
        set bottoms [lindex $columns [expr {2 * $index + 1}]]
        set x [expr {$x0 + ($index + 1) * $pitchx}]
        set strapx [expr {$x + [dict get $grid strap]}]

        # lanes, vss first so that it keeps clear of the short via3
        set nets {}
        foreach net $bottoms {
            if {$net eq "-"} { set net vss }
            if {$net ne "bridge" && [lsearch $nets $net] < 0} { lappend nets $net }
        }
        if {[lsearch $nets vss] > 0} {
            set nets [linsert [lsearch -all -inline -not $nets vss] 0 vss]
        }
        if {[llength $nets] > [llength $lanes]} {
            error "column $index of the grid needs [llength $nets] lanes"
        }
        set lanetop [dict create]

        set active {}
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$y0 + ($row + 1) * $pitchy}]
            set net [lindex $bottoms $row]
            unit $grid $x $y
            if {$net eq "-"} {
                short_unit $grid $x $y
                set net vss
            } elseif {$net eq "bridge"} {
                set bridge_row $row
                continue
            } else {
                lappend active $row
            }
            set lanex [expr {$x + [lindex $lanes [lsearch $nets $net]]}]
            via2 $lanex [tab_y $grid $y]
            dict set lanetop $net [tab_y $grid $y]
        }
        dict for {net ytop} $lanetop {
            set lanex [expr {$x + [lindex $lanes [lsearch $nets $net]]}]
            vertical m2 $lanex $y0 [expr {$ytop + 0.2}] 0.3
            reach $net landing $y0 $lanex
        }

        # top-plate strap over the active units
        set first [lindex $active 0]
        set last [lindex $active end]
        set yfirst [expr {$y0 + ($first + 1) * $pitchy}]
        set ylast [expr {$y0 + ($last + 1) * $pitchy}]
        vertical m4 $strapx $yfirst $ylast $strapw

        if {[info exists bridge_row]} {
            # The bridge sits above its own column's units. Its bottom plate
            # joins the strap below through a via3 on its tab, and the link to
            # the next column runs mid-gap, 1.7 um clear of the bridge's top
            # plate, because every fF there adds to the 9.2 fF bridge.
            set ybridge [expr {$y0 + ($bridge_row + 1) * $pitchy}]
            set taby [tab_y $grid $ybridge]
            via3 $strapx $taby
            vertical m4 $strapx $ylast $taby $strapw
            set neighbour [expr {$top eq "ftp" ? -$pitchx : $pitchx}]
            set linky [expr {($ylast + $plate + $taby - 0.4) / 2.0}]
            horizontal m4 $linky $strapx [expr {$strapx + $neighbour}] 0.4
            set top [dict get $::bridge_top $top]
            set first $bridge_row
            set last $bridge_row
            set yfirst $ybridge
            set ylast $ybridge
            unset bridge_row
        }

        # Hop the ring on metal5. The strap widens to the via4 pad so that it
        # leaves no notch against the unit plate, and the far pad keeps the
        # 0.4 um that wide metal4 needs from the dummy plates.
        if {$top in {s2p s2n}} {
            set ya [expr {$yfirst - $plate - 0.8}]
            set yb [expr {$y0 - $plate - 1.09}]
            vertical m4 $strapx $ya $yfirst 1.18
            lappend exits [list $top $strapx $yb -1]
        } else {
            set ya [expr {$ylast + $plate + 0.8}]
            set yb [expr {$y0 + ($rows + 1) * $pitchy + $plate + 1.09}]
            vertical m4 $strapx $ylast $ya 1.18
            lappend exits [list $top $strapx $yb 1]
        }
        via4 $strapx $ya
        vertical m5 $strapx [expr {$ya - 0.8}] [expr {$yb + 0.8}] 1.6
        via4 $strapx $yb
    }
    return $exits
}

# ==============================================================================
# Switch devices
# ==============================================================================

# Device cells come from the kit's generator with a guard ring and gate
# contacts on one side only. The offsets below follow that generator: finger
# pitch L + 0.29, diffusion raised 0.155 (nfet) or 0.18 (pfet), gate pads
# 0.12 (0.14) under the diffusion, guard ring 0.57 beyond the last strip and
# 0.63 (0.655) beyond the diffusion edge.
proc device_cell {model width length fingers} {
    global device_cells
    set key "$model $width $length $fingers"
    if {![dict exists $device_cells $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $width l $length nf $fingers guard 1 topc 0 botc 1]
        dict set device_cells $key $cell
    }
    return [dict get $device_cells $key]
}

proc device_shape {model width length fingers} {
    set nmos [string match n* $model]
    set finger [expr {double($width) / $fingers}]
    set pitch [expr {$length + 0.29}]
    set ringx [expr {$fingers * $pitch / 2.0 + 0.57}]
    set ringy [expr {$finger / 2.0 + ($nmos ? 0.63 : 0.655)}]
    return [dict create nmos $nmos finger $finger pitch $pitch ringx $ringx \
        ringy $ringy raise [expr {$nmos ? 0.155 : 0.18}] \
        drop [expr {$nmos ? 0.12 : 0.14}] \
        pad [expr {max($length - 0.04, 0.29)}]]
}

# Places one switch with its origin at x y. Drain and source straps run toward
# side (+1 up, -1 down), gate and body straps the other way; each strap is
# recorded as a reach of its net at the strap's start.
proc place_switch {name x y side row} {
    global switch_table
    lassign [dict get $switch_table $name] model width length fingers drain gate source body
    set shape [device_shape $model $width $length $fingers]
    dict with shape {}
    set cell [device_cell $model $finger $length $fingers]
    box values [um $x] [um $y] [um $x] [um $y]
    if {$side > 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell v child 0 0 parent [um $x] [um $y]
    }

    # drain and source strips
    set ystrip [expr {$y + $side * ($raise + $finger / 2.0 - 0.16)}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + ($strip - $fingers / 2.0) * $pitch}]
        via1 $sx $ystrip
        reach [expr {$strip % 2 ? $drain : $source}] $row.signal $ystrip $sx
    }

    # gate bar and its strap
    set ygate [expr {$y - $side * ($finger / 2.0 + $drop)}]
    set gx0 [expr {$x - ($fingers - 1) * $pitch / 2.0}]
    set gx1 [expr {$x + ($fingers - 1) * $pitch / 2.0}]
    horizontal m1 $ygate [expr {$gx0 - $pad / 2.0}] [expr {$gx1 + $pad / 2.0}] 0.23
    set yvia [expr {$ygate - $side * 0.03}]
    via1 $gx0 $yvia
    reach $gate $row.clock $yvia $gx0

    # body tie on the guard ring corner
    set bx [expr {$x - $ringx}]
    set by [expr {$y - $side * $ringy}]
    mcon $bx $by
    via1 $bx $by
    reach $body $row.clock $by $bx
    return $shape
}

# nets and half height of a row, before it is placed
proc row_summary {names} {
    global switch_table
    set signal {}
    set clock {}
    set halfheight 0
    foreach name $names {
        lassign [dict get $switch_table $name] model width length fingers drain gate source body
        foreach net [list $drain $source] {
            if {$net ni $signal} { lappend signal $net }
        }
        foreach net [list $gate $body] {
            if {$net ni $clock} { lappend clock $net }
        }
        set shape [device_shape $model $width $length $fingers]
        set halfheight [expr {max($halfheight, [dict get $shape ringy] + 0.4)}]
    }
    return [list $signal $clock $halfheight]
}

# places a row of switches centred on y, left to right from x
proc place_row {row names x y side} {
    global switch_table
    set previous ""
    foreach name $names {
        lassign [dict get $switch_table $name] model width length fingers
        set shape [device_shape $model $width $length $fingers]
        set kind [expr {[dict get $shape nmos] ? "n" : "p"}]
        set halfwidth [expr {[dict get $shape ringx] + 0.3}]
        # neighbouring pfets keep their nwells 1.27 um apart
        set gap [dict get {n 0 p 0 nn 0.5 np 0.9 pn 0.9 pp 1.4} "$previous$kind"]
        set x [expr {$x + $gap + $halfwidth}]
        place_switch $name $x $y $side $row
        set x [expr {$x + $halfwidth}]
        set previous $kind
    }
    return $x
}

# ==============================================================================
# Tracks and feedthroughs
# ==============================================================================

proc ordered {nets} {
    global track_order
    set known {}
    set other {}
    foreach net $nets {
        if {$net in $track_order} { lappend known $net } else { lappend other $net }
    }
    set known [lsort -command {apply {{a b} {
        expr {[lsearch $::track_order $a] - [lsearch $::track_order $b]}
    }}} $known]
    return [concat $known [lsort -dictionary $other]]
}

# Every track of a signal region has vss on each side. Summing nodes and the
# trim's floating nodes go first, farthest from the devices, so that no other
# strap crosses their tracks. The V and E lines go last, next to the devices,
# because the autozero switches join them to the summing nodes: their straps
# then stay short and add little to Cf1 and Cf2.
proc shielded {nets} {
    global shielded_nets
    set first {}
    set middle {}
    set last {}
    foreach net $nets {
        if {$net eq "vss"} continue
        if {$net in $shielded_nets} {
            lappend first $net
        } elseif {$net in {vop von eop eon}} {
            lappend last $net
        } else {
            lappend middle $net
        }
    }
    set result {vss}
    foreach net [concat $first $middle $last] {
        lappend result $net vss
    }
    return $result
}

# assigns track heights from y in direction step; returns the next free height
proc lay_tracks {region nets y step} {
    global tracks track_pitch
    set list {}
    foreach net $nets {
        lappend list [list $net $y]
        set y [expr {$y + $step * $track_pitch}]
    }
    dict set tracks $region $list
    return $y
}

# Draws the tracks of a region and the straps that reach them. Each track is
# kept as an instance {layer y xmin xmax} of its net for the feedthroughs.
proc draw_tracks {region} {
    global tracks reaches instances
    set list [dict get $tracks $region]
    set reached [expr {[dict exists $reaches $region] ? [dict get $reaches $region] : {}}]
    set extents {}
    set done {}
    foreach entry $list {
        lassign $entry net ytrack
        set xmin ""
        set xmax ""
        if {$net ni $done} {
            foreach item $reached {
                lassign $item rnet y x layer
                if {$rnet ne $net} continue
                if {$layer eq "m4"} {
                    vertical m4 $x $y $ytrack 0.4
                    via3 $x $ytrack
                } else {
                    vertical m2 $x $y $ytrack [expr {$region eq "landing" ? 0.3 : 0.26}]
                    via2 $x $ytrack
                }
                if {$xmin eq "" || $x < $xmin} { set xmin $x }
                if {$xmax eq "" || $x > $xmax} { set xmax $x }
            }
            lappend done $net
        }
        lappend extents [list $net $ytrack $xmin $xmax]
    }

    # shields and unreached tracks span their neighbours
    set count [llength $extents]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $extents $index] net ytrack xmin xmax
        if {$xmin eq ""} {
            foreach other [list [expr {$index - 1}] [expr {$index + 1}]] {
                if {$other < 0 || $other >= $count} continue
                lassign [lindex $extents $other] - - oxmin oxmax
                if {$oxmin eq ""} continue
                if {$xmin eq "" || $oxmin < $xmin} { set xmin $oxmin }
                if {$xmax eq "" || $oxmax > $xmax} { set xmax $oxmax }
            }
        }
        if {$xmin eq ""} { error "track $net of $region reaches nothing" }
        horizontal m3 $ytrack [expr {$xmin - 0.3}] [expr {$xmax + 0.3}] 0.4
        dict lappend instances $net [list m3 $ytrack $xmin $xmax]
    }
}

# ==============================================================================
# Build
# ==============================================================================

set switch_table [dict create]
foreach {name model width length fingers drain gate source body} $switches {
    dict set switch_table $name [list $model $width $length $fingers $drain $gate $source $body]
}
set placed {}
foreach {row names} $switch_rows {
    foreach name $names {
        if {![dict exists $switch_table $name] || $name in $placed} {
            error "switch row $row: $name is unknown or placed twice"
        }
        lappend placed $name
    }
}
if {[llength $placed] != [dict size $switch_table]} {
    error "[expr {[dict size $switch_table] - [llength $placed]}] switches are in no row"
}

set reaches [dict create]
set tracks [dict create]
set instances [dict create]
set device_cells [dict create]

# generator cells first, while no layout is open
dict for {name entry} $switch_table {
    lassign $entry model width length fingers
    device_cell $model [expr {double($width) / $fingers}] $length $fingers
}

load cayef_array -silent
drc off
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Unit grids
# ------------------------------------------------------------------------------

set exits [concat [draw_grid $main_grid $main_columns] [draw_grid $trim_grid $trim_columns]]

# ------------------------------------------------------------------------------
# Top buses and the trim's floating-node bars
# ------------------------------------------------------------------------------

set main_left [expr {[dict get $main_grid x0] - 2.06}]
set main_right [expr {[dict get $main_grid x0] + \
    ([llength $main_columns] / 2 + 1) * [dict get $main_grid pitch_x] + 2.06}]

set index 0
set bus_end 0
set shield_ys {}
foreach net $top_buses {
    set y [expr {$top_bus_y0 + $index * $bus_pitch}]
    incr index
    if {$net eq "vss"} {
        lappend shield_ys $y
        continue
    }
    set riser [dict get $riser_x $net]
    via4 $riser $y
    reach $net top.signal $y $riser m4
    set xs [list $riser]
    foreach exit $exits {
        lassign $exit enet x ye direction
        if {$enet ne $net} continue
        if {$x < $main_left} {
            # the bridge rises straight to the top row's summing-node track
            reach $net top.signal $ye $x m4
            continue
        }
        vertical m4 $x $ye $y [dict get $main_grid strap_width]
        via4 $x $y
        lappend xs $x
    }
    horizontal m5 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] 1.6
    set bus_end [expr {max($bus_end, [tcl::mathfunc::max {*}$xs] + 0.8)}]
}
set top_edge [expr {$y + 0.8}]

# the shield buses drop to the dummy ring's metal4 over the first column
set ringx [expr {[dict get $main_grid x0] + [dict get $main_grid strap]}]
set ringy [expr {[dict get $main_grid y0] + \
    ([llength [lindex $main_columns 1]] + 1) * [dict get $main_grid pitch_y]}]
vertical m4 $ringx $ringy [lindex $shield_ys end] 0.8
foreach y $shield_ys {
    via4 $ringx $y
    horizontal m5 $y [expr {$ringx - 0.8}] $bus_end 1.6
}

foreach net {ftp ftn} {
    set xs {}
    foreach exit $exits {
        lassign $exit enet x ye direction
        if {$enet eq $net} { lappend xs $x }
    }
    set xs [lsort -real $xs]
    horizontal m4 $ye [lindex $xs 0] [lindex $xs end] 0.8
    reach $net top.signal $ye [expr {$net eq "ftp" ? [lindex $xs end] : [lindex $xs 0]}] m4
}

# ------------------------------------------------------------------------------
# Bottom buses over a grounded metal4 shield
# ------------------------------------------------------------------------------

# The shield lies between the E-stage buses and the lanes that pass under them.
# Each strap leaves it through a slot that ends 0.4 um below the strap's via4,
# so the strip under the lowest bus holds the shield in one piece.
set shield_top [expr {$bottom_bus_y0 + 1.6}]
set shield_bottom [expr {$bottom_bus_y0 - ([llength $bottom_buses] - 1) * $bus_pitch - 1.8}]
rect m4 $main_left $shield_bottom $main_right $shield_top
foreach lanex [list [expr {$main_left + 1.96}] [expr {$main_right - 2.16}]] {
    via3 $lanex [expr {$shield_bottom + 0.5}]
    vertical m3 $lanex [expr {$shield_bottom + 0.5}] [expr {$shield_bottom + 1.2}] 0.4
    via2 $lanex [expr {$shield_bottom + 1.2}]
}

set index 0
foreach net $bottom_buses {
    set y [expr {$bottom_bus_y0 - $index * $bus_pitch}]
    set xs {}
    foreach exit $exits {
        lassign $exit enet x ye direction
        if {$enet ne $net} continue
        box values [um [expr {$x - 1.0}]] [um [expr {$y - 1.0}]] [um [expr {$x + 1.0}]] [um $shield_top]
        erase m4
        vertical m4 $x $y $ye [dict get $main_grid strap_width]
        via4 $x $y
        lappend xs $x
    }
    horizontal m5 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] 1.6
    dict lappend instances $net [list m5 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    incr index
}

# ------------------------------------------------------------------------------
# Landing tracks of the bottom-plate lanes
# ------------------------------------------------------------------------------

set nets {}
foreach item [dict get $reaches landing] {
    set net [lindex $item 0]
    if {$net ni $nets} { lappend nets $net }
}
set bottom_y [lay_tracks landing [shielded [ordered $nets]] $landing_y0 -1]

# ------------------------------------------------------------------------------
# Switch rows
# ------------------------------------------------------------------------------

set row_start [expr {$main_left + 0.5}]
set row_ends {}
foreach {row names} $switch_rows {
    lassign [row_summary $names] signal clock halfheight
    set signal [shielded [ordered $signal]]
    set clock [ordered $clock]
    if {$row eq "top"} {
        set y [lay_tracks top.signal $signal [expr {$top_edge + 1.2}] 1]
        set center [expr {$y + 0.4 + $halfheight}]
        lay_tracks top.clock [lreverse $clock] [expr {$center + $halfheight + 0.4}] 1
        dict set row_ends $row [place_row $row $names $top_row_x $center -1]
    } else {
        set y [lay_tracks $row.signal $signal [expr {$bottom_y - 0.6}] -1]
        set center [expr {$y + 0.4 - $halfheight}]
        set bottom_y [lay_tracks $row.clock $clock [expr {$center - $halfheight - 0.4}] -1]
        dict set row_ends $row [place_row $row $names $row_start $center 1]
    }
}

dict for {region list} $tracks {
    draw_tracks $region
}

# ------------------------------------------------------------------------------
# Feedthroughs
# ------------------------------------------------------------------------------

# Every net with more than one track meets its own metal2 feedthrough left of
# the array, between grounded metal2 lines that tie the vss tracks together.
set feed_nets {}
foreach net [concat [ordered [dict keys $instances]] $summing_nodes] {
    if {$net ne "vss" && $net ni $feed_nets && [dict exists $instances $net] && \
            [llength [dict get $instances $net]] > 1} {
        lappend feed_nets $net
    }
}
set feed_x [dict create]
set x $feed_x0
foreach net $feed_nets {
    dict set feed_x $net $x
    set x [expr {$x - 2 * $feed_pitch}]
}
set feed_end [expr {$x + $feed_pitch}]

dict for {net x} $feed_x {
    set ys {}
    foreach instance [dict get $instances $net] {
        lassign $instance layer y xmin xmax
        if {$layer eq "m5"} {
            horizontal m5 $y [expr {$x - 0.8}] $xmin 1.6
            via4 $x $y
            vertical m4 $x [expr {$y - 1.2}] $y 0.6
            via3 $x [expr {$y - 1.0}]
            vertical m3 $x [expr {$y - 1.65}] [expr {$y - 1.0}] 0.4
            set y [expr {$y - 1.5}]
        } else {
            horizontal m3 $y [expr {$x - 0.2}] $xmin 0.4
        }
        via2 $x $y
        lappend ys $y
    }
    vertical m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

set ys {}
foreach instance [dict get $instances vss] {
    lassign $instance layer y xmin xmax
    horizontal m3 $y [expr {$feed_end - 0.2}] $xmin 0.4
    lappend ys $y
}
for {set x [expr {$feed_x0 + $feed_pitch}]} {$x >= $feed_end - 0.01} {set x [expr {$x - 2 * $feed_pitch}]} {
    vertical m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    foreach y $ys { via2 $x $y }
}

# ------------------------------------------------------------------------------
# Port labels and output
# ------------------------------------------------------------------------------

foreach port $ports {
    set label ""
    foreach instance [dict get $instances $port] {
        lassign $instance layer y xmin xmax
        if {$layer eq "m3"} { set label [list $y $xmin]; break }
    }
    if {$label eq ""} { error "port $port has no track" }
    lassign $label y xmin
    box values [um $xmin] [um $y] [um $xmin] [um $y]
    label $port c m3
}

select top cell
units microns
lassign [box values] left bottom right top
puts "array_layout: [llength $placed] switches, [format %.2f [expr {$right - $left}]] x [format %.2f [expr {$top - $bottom}]] um"
dict for {row end} $row_ends {
    puts "array_layout: row $row ends at x [format %.2f $end] um"
}

file mkdir build/layout
gds write build/layout/cayef_array.gds
quit -noprompt
