# the site of the lefgds cases and a comment of non-ASCII characters, on which lef21 0.2.0 panics
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
SITE test_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.480 BY 3.330 ;
END test_site
# €€€€€€€€€€€€€€€€€€€€€€€€€€€€€€€€€€
END LIBRARY
