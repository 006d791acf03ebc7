# a device table without its model rules: the reader must name the file and the field
implants: {n: nsdm, p: psdm}
size_tolerance: 0.0005
