# the same input with the gap one grid step wide
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO gap_step
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.960 BY 3.330 ;
    SYMMETRY X Y ;
    SITE test_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.125 0.255 0.625 0.505 ;
                RECT 0.125 0.510 0.625 0.670 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.960 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.090 0.960 3.570 ;
        END
    END VPWR
END gap_step
END LIBRARY
