# ==============================================================================
# devices.tcl    Device table of the conveyor core
# ==============================================================================
# Generated from design/ddcc.sizes.toml by: python3 -m mikbody emit

# lengths in um; w is the total width, finger the width of one finger
set devices {
    M1    {kind pfet_01v8_lvt      w 16                 finger 8                   l 20    nf 2  pins {D GN G VG S VDD B BA}}
    M2    {kind pfet_01v8_lvt      w 16                 finger 8                   l 20    nf 2  pins {D GN G VG S VDD B BA}}
    M3    {kind pfet_01v8_lvt      w 16                 finger 8                   l 20    nf 2  pins {D DB G VG S VDD B BB}}
    M4    {kind pfet_01v8_lvt      w 16                 finger 8                   l 20    nf 2  pins {D DB G VG S VDD B BB}}
    M5    {kind pfet_01v8_lvt      w 8                  finger 4                   l 20    nf 2  pins {D IB G VG S VDD B BA}}
    M6    {kind pfet_01v8_lvt      w 8                  finger 4                   l 20    nf 2  pins {D IB G VG S VDD B BB}}
    M9    {kind nfet_01v8_lvt      w 64                 finger 8                   l 20    nf 8  pins {D DB G DB S VSS B VSS}}
    M10   {kind nfet_01v8_lvt      w 64                 finger 8                   l 20    nf 8  pins {D GN G DB S VSS B VSS}}
    M15   {kind nfet_01v8_lvt      w 72                 finger 12                  l 16    nf 6  pins {D X G GN S VSS B VSS}}
    M16   {kind nfet_01v8_lvt      w 72.53999999999999  finger 12.089999999999998  l 16    nf 6  pins {D Z G GN S VSS B VSS}}
    M17   {kind pfet_01v8_lvt      w 96                 finger 12                  l 8     nf 8  pins {D X G VGP S VDD B VGP}}
    M18   {kind pfet_01v8_lvt      w 96.72              finger 12.09               l 8     nf 8  pins {D Z G VGP S VDD B VGP}}
    R1    {kind res_xhigh_po_0p35                                                  l 2000        pins {P Y1 M BA B VSS}}
    C1    {kind cap_mim_m3_1       w 4                                             l 4           pins {c0 BA c1 Y1}}
    R2    {kind res_xhigh_po_0p35                                                  l 2000        pins {P Y2 M BB B VSS}}
    C2    {kind cap_mim_m3_1       w 4                                             l 4           pins {c0 BB c1 Y2}}
    R3    {kind res_xhigh_po_0p35                                                  l 2000        pins {P Y3 M BA B VSS}}
    C3    {kind cap_mim_m3_1       w 4                                             l 4           pins {c0 BA c1 Y3}}
    R4    {kind res_xhigh_po_0p35                                                  l 2000        pins {P X M BB B VSS}}
    C4    {kind cap_mim_m3_1       w 4                                             l 4           pins {c0 BB c1 X}}
    CC    {kind cap_mim_m3_1       w 57                                            l 57          pins {c0 GN c1 X}}
    MN0   {kind nfet_01v8_lvt      w 8                  finger 2                   l 4     nf 4  pins {D IREF G IREF S VSS B VSS}}
    MA1   {kind nfet_01v8_lvt      w 2                  finger 1                   l 8     nf 2  pins {D IB G IB S VSS B VSS}}
    MA1C  {kind nfet_01v8_lvt      w 1                  finger 1                   l 8     nf 1  pins {D EA G IB S VSS B VSS}}
    MAE   {kind pfet_01v8_lvt      w 1                  finger 1                   l 4     nf 1  pins {D EA G EA S VDD B EA}}
    MAF   {kind pfet_01v8_lvt      w 1                  finger 1                   l 4     nf 1  pins {D VG G EA S VDD B EA}}
    MFP   {kind pfet_01v8_lvt      w 2                  finger 1                   l 8     nf 2  pins {D NA G VGP S VDD B VGP}}
    MAD   {kind nfet_01v8_lvt      w 1                  finger 1                   l 8     nf 1  pins {D NA G IB S VSS B VSS}}
    MNA   {kind nfet_01v8_lvt      w 2                  finger 2                   l 20    nf 1  pins {D NA G NA S VSS B VSS}}
    MA3   {kind nfet_01v8_lvt      w 2                  finger 2                   l 20    nf 1  pins {D VG G NA S VSS B VSS}}
    MNP   {kind nfet_01v8_lvt      w 4                  finger 2                   l 4     nf 2  pins {D NP G IREF S VSS B VSS}}
    MBP   {kind pfet_01v8_lvt      w 24                 finger 12                  l 8     nf 2  pins {D NP G VGP S VDD B VGP}}
    MB1   {kind nfet_01v8_lvt      w 2                  finger 1                   l 8     nf 2  pins {D NP G NP S VSS B VSS}}
    MB1C  {kind nfet_01v8_lvt      w 1                  finger 1                   l 8     nf 1  pins {D EB G NP S VSS B VSS}}
    MBE   {kind pfet_01v8_lvt      w 1                  finger 1                   l 4     nf 1  pins {D EB G EB S VDD B EB}}
    MBF   {kind pfet_01v8_lvt      w 1                  finger 1                   l 4     nf 1  pins {D VGP G EB S VDD B EB}}
    MB3   {kind nfet_01v8_lvt      w 2                  finger 2                   l 20    nf 1  pins {D VGP G IREF S VSS B VSS}}
}
