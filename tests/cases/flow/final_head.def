VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN band_select ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 179890 150000 ) ;
END DESIGN
