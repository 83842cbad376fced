VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ix_reach_x1
    CLASS CORE ;
    FOREIGN ix_reach_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.32 BY 7.56 ;
    SYMMETRY X Y ;
    SITE IxbankSite2H ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.96 1.0 3.36 2.2 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.96 5.36 3.36 6.56 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 4.32 4 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 4.32 0.22 ;
                RECT 0 7.34 4.32 7.78 ;
        END
    END VSS
END ix_reach_x1
END LIBRARY
