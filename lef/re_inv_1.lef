VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_inv_1
    CLASS CORE  ;
    FOREIGN re_inv_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.246750  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 0.955 0.345 1.275 ; 
                RECT 0.175 0.955 0.345 1.125 ; 
                RECT 0.175 0.995 0.345 1.325 ; 
        END 
    END A 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 1.380 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 1.570 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 1.380 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.427700  ;
        PORT 
            LAYER li1 ;
                RECT 0.595 0.535 0.765 0.615 ; 
                RECT 0.595 0.615 0.765 0.785 ; 
                RECT 0.595 0.615 0.765 1.125 ; 
                RECT 0.595 0.955 0.765 1.125 ; 
                RECT 0.595 0.955 0.765 1.705 ; 
                RECT 0.595 1.535 0.765 1.705 ; 
                RECT 0.595 1.535 0.765 2.045 ; 
                RECT 0.595 1.785 0.775 2.045 ; 
                RECT 0.595 1.875 0.765 2.045 ; 
                RECT 0.595 1.875 0.765 2.385 ; 
                RECT 0.595 2.215 0.765 2.385 ; 
                RECT 0.595 2.385 0.765 2.465 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.095 0.615 0.175 0.785 ; 
            RECT 0.175 -0.085 0.345 0.445 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.175 0.275 0.345 0.445 ; 
            RECT 0.175 0.275 0.345 0.785 ; 
            RECT 0.175 0.615 0.345 0.785 ; 
            RECT 0.345 0.615 0.425 0.785 ; 
            RECT 0.385 -0.085 0.765 0.085 ; 
            RECT 0.595 -0.085 1.295 0.085 ; 
            RECT 0.000 2.635 1.380 2.805 ; 
            RECT 0.085 2.635 0.345 2.805 ; 
            RECT 0.175 1.795 0.345 1.875 ; 
            RECT 0.175 1.875 0.345 2.045 ; 
            RECT 0.175 1.875 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.805 ; 
            RECT 0.175 2.635 0.555 2.805 ; 
            RECT 0.385 2.635 0.765 2.805 ; 
            RECT 0.595 2.635 1.295 2.805 ; 
    END 
END re_inv_1 
END LIBRARY 

