VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_aoi211_1
    CLASS CORE  ;
    FOREIGN re_aoi211_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.760 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.246750  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 0.955 0.345 1.275 ; 
                RECT 0.175 0.955 0.345 1.125 ; 
                RECT 0.175 0.995 0.345 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.246750  ;
        PORT 
            LAYER li1 ;
                RECT 0.605 0.955 0.975 1.275 ; 
                RECT 0.805 0.955 0.975 1.125 ; 
                RECT 0.805 0.995 0.975 1.325 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 1.285 0.955 1.455 1.125 ; 
                RECT 1.285 0.955 1.455 1.705 ; 
                RECT 1.285 0.995 1.455 1.325 ; 
                RECT 1.285 1.535 1.455 1.705 ; 
                RECT 1.285 1.535 1.665 1.705 ; 
                RECT 1.495 1.535 1.665 1.705 ; 
                RECT 1.495 1.535 1.665 2.045 ; 
                RECT 1.495 1.875 1.665 2.045 ; 
                RECT 1.495 1.875 1.665 2.385 ; 
                RECT 1.495 2.125 1.695 2.385 ; 
                RECT 1.495 2.215 1.665 2.385 ; 
        END 
    END B1 
    PIN C1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 1.915 0.955 2.085 1.125 ; 
                RECT 1.915 0.955 2.155 1.275 ; 
                RECT 1.915 0.995 2.085 1.325 ; 
        END 
    END C1 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 2.760 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 2.760 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 2.950 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 2.760 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.624500  ;
        PORT 
            LAYER li1 ;
                RECT 0.095 0.615 0.175 0.785 ; 
                RECT 0.175 0.615 0.345 0.785 ; 
                RECT 0.175 0.615 0.555 0.785 ; 
                RECT 0.385 0.615 0.555 0.785 ; 
                RECT 0.385 0.615 0.765 0.785 ; 
                RECT 0.595 0.615 0.765 0.785 ; 
                RECT 0.595 0.615 0.975 0.785 ; 
                RECT 0.805 0.615 0.975 0.785 ; 
                RECT 0.805 0.615 1.215 0.785 ; 
                RECT 1.045 0.615 1.215 0.785 ; 
                RECT 1.045 0.615 1.455 0.785 ; 
                RECT 1.285 0.615 1.455 0.785 ; 
                RECT 1.285 0.615 1.665 0.785 ; 
                RECT 1.495 0.615 1.665 0.785 ; 
                RECT 1.495 0.615 1.875 0.785 ; 
                RECT 1.705 0.615 1.875 0.785 ; 
                RECT 1.705 0.615 2.085 0.785 ; 
                RECT 1.835 1.535 1.915 1.705 ; 
                RECT 1.915 0.615 2.085 0.785 ; 
                RECT 1.915 0.615 2.675 0.785 ; 
                RECT 1.915 1.535 2.085 1.705 ; 
                RECT 1.915 1.535 2.085 2.045 ; 
                RECT 1.915 1.535 2.675 1.705 ; 
                RECT 1.915 1.875 2.085 2.045 ; 
                RECT 1.915 1.875 2.085 2.385 ; 
                RECT 1.915 2.215 2.085 2.385 ; 
                RECT 1.915 2.385 2.085 2.465 ; 
                RECT 2.445 0.615 2.675 0.935 ; 
                RECT 2.505 0.615 2.675 0.785 ; 
                RECT 2.505 0.615 2.675 1.125 ; 
                RECT 2.505 0.955 2.675 1.125 ; 
                RECT 2.505 0.955 2.675 1.705 ; 
                RECT 2.505 1.535 2.675 1.705 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 2.760 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.385 -0.085 0.765 0.085 ; 
            RECT 0.595 -0.085 0.975 0.085 ; 
            RECT 0.805 -0.085 1.215 0.085 ; 
            RECT 0.965 0.275 1.045 0.445 ; 
            RECT 1.045 -0.085 1.215 0.445 ; 
            RECT 1.045 -0.085 1.455 0.085 ; 
            RECT 1.045 0.275 1.215 0.445 ; 
            RECT 1.215 0.275 1.295 0.445 ; 
            RECT 1.285 -0.085 1.665 0.085 ; 
            RECT 1.495 -0.085 1.875 0.085 ; 
            RECT 1.705 -0.085 2.085 0.085 ; 
            RECT 1.835 0.275 1.915 0.445 ; 
            RECT 1.915 -0.085 2.085 0.445 ; 
            RECT 1.915 -0.085 2.675 0.085 ; 
            RECT 1.915 0.275 2.085 0.445 ; 
            RECT 2.085 0.275 2.165 0.445 ; 
            RECT 0.000 2.635 2.760 2.805 ; 
            RECT 0.085 2.635 0.345 2.805 ; 
            RECT 0.175 2.635 0.555 2.805 ; 
            RECT 0.385 2.635 0.765 2.805 ; 
            RECT 0.515 2.215 0.595 2.385 ; 
            RECT 0.595 2.215 0.765 2.385 ; 
            RECT 0.595 2.215 0.765 2.805 ; 
            RECT 0.595 2.635 0.975 2.805 ; 
            RECT 0.765 2.215 0.845 2.385 ; 
            RECT 0.805 2.635 1.215 2.805 ; 
            RECT 1.045 2.635 1.455 2.805 ; 
            RECT 1.285 2.635 1.665 2.805 ; 
            RECT 1.495 2.635 1.875 2.805 ; 
            RECT 1.705 2.635 2.085 2.805 ; 
            RECT 1.915 2.635 2.675 2.805 ; 
            RECT 0.095 1.875 0.175 2.045 ; 
            RECT 0.175 1.875 0.345 2.045 ; 
            RECT 0.175 1.875 0.345 2.385 ; 
            RECT 0.175 1.875 0.555 2.045 ; 
            RECT 0.175 2.215 0.345 2.385 ; 
            RECT 0.175 2.385 0.345 2.465 ; 
            RECT 0.385 1.875 0.555 2.045 ; 
            RECT 0.385 1.875 0.765 2.045 ; 
            RECT 0.595 1.875 0.765 2.045 ; 
            RECT 0.595 1.875 0.975 2.045 ; 
            RECT 0.805 1.875 0.975 2.045 ; 
            RECT 0.805 1.875 1.215 2.045 ; 
            RECT 1.045 1.875 1.215 2.045 ; 
            RECT 1.045 1.875 1.215 2.385 ; 
            RECT 1.045 2.215 1.215 2.385 ; 
            RECT 1.045 2.385 1.215 2.465 ; 
            RECT 1.215 1.875 1.295 2.045 ; 
    END 
END re_aoi211_1 
END LIBRARY 

