VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_mux2i_1
    CLASS CORE  ;
    FOREIGN re_mux2i_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.905 0.955 1.075 1.125 ; 
                RECT 0.905 0.955 1.075 1.705 ; 
                RECT 0.905 0.995 1.075 1.325 ; 
                RECT 0.905 1.445 1.235 1.705 ; 
                RECT 0.905 1.535 1.075 1.705 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.265 0.955 2.435 1.125 ; 
                RECT 2.265 0.955 2.615 1.275 ; 
                RECT 2.265 0.995 2.435 1.325 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.365 0.995 0.535 1.325 ; 
                RECT 0.425 0.955 0.595 1.125 ; 
                RECT 0.425 0.955 0.595 1.705 ; 
                RECT 0.425 1.535 0.595 1.705 ; 
                RECT 0.425 1.535 0.595 2.045 ; 
                RECT 0.425 1.875 0.595 2.045 ; 
                RECT 0.425 1.875 0.835 2.045 ; 
                RECT 0.665 1.875 0.835 2.045 ; 
                RECT 0.665 1.875 0.835 2.385 ; 
                RECT 0.665 2.215 0.835 2.385 ; 
                RECT 0.665 2.215 1.075 2.385 ; 
                RECT 0.905 2.215 1.075 2.385 ; 
                RECT 0.905 2.215 1.415 2.385 ; 
                RECT 1.245 2.215 1.415 2.385 ; 
                RECT 1.245 2.215 1.755 2.385 ; 
                RECT 1.585 2.215 1.755 2.385 ; 
                RECT 1.585 2.215 2.095 2.385 ; 
                RECT 1.925 2.215 2.095 2.385 ; 
                RECT 1.925 2.215 2.435 2.385 ; 
                RECT 2.265 1.535 2.435 1.705 ; 
                RECT 2.265 1.535 2.435 2.045 ; 
                RECT 2.265 1.535 2.775 1.705 ; 
                RECT 2.265 1.875 2.435 2.045 ; 
                RECT 2.265 1.875 2.435 2.385 ; 
                RECT 2.265 2.215 2.435 2.385 ; 
                RECT 2.605 1.535 2.775 1.705 ; 
                RECT 2.605 1.535 3.115 1.705 ; 
                RECT 2.905 0.955 3.115 1.275 ; 
                RECT 2.945 0.955 3.115 1.125 ; 
                RECT 2.945 0.955 3.115 1.705 ; 
                RECT 2.945 0.995 3.115 1.325 ; 
                RECT 2.945 1.535 3.115 1.705 ; 
        END 
    END S 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 3.680 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 3.680 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 3.870 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 3.680 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.165 1.875 1.245 2.045 ; 
                RECT 1.245 1.875 1.415 2.045 ; 
                RECT 1.245 1.875 1.755 2.045 ; 
                RECT 1.525 1.785 1.755 2.045 ; 
                RECT 1.585 1.535 1.755 1.705 ; 
                RECT 1.585 1.535 1.755 2.045 ; 
                RECT 1.585 1.535 2.095 1.705 ; 
                RECT 1.585 1.875 1.755 2.045 ; 
                RECT 1.845 0.615 1.925 0.785 ; 
                RECT 1.925 0.615 2.095 0.785 ; 
                RECT 1.925 0.615 2.095 1.125 ; 
                RECT 1.925 0.955 2.095 1.125 ; 
                RECT 1.925 0.955 2.095 1.705 ; 
                RECT 1.925 1.535 2.095 1.705 ; 
                RECT 2.095 0.615 2.175 0.785 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.135 0.615 0.215 0.785 ; 
            RECT 0.215 0.615 0.385 0.785 ; 
            RECT 0.215 0.615 0.595 0.785 ; 
            RECT 0.425 0.615 0.595 0.785 ; 
            RECT 0.425 0.615 0.835 0.785 ; 
            RECT 0.665 0.615 0.835 0.785 ; 
            RECT 0.665 0.615 1.075 0.785 ; 
            RECT 0.905 0.615 1.075 0.785 ; 
            RECT 0.905 0.615 1.415 0.785 ; 
            RECT 1.245 0.275 1.415 0.445 ; 
            RECT 1.245 0.275 1.415 0.785 ; 
            RECT 1.245 0.275 1.755 0.445 ; 
            RECT 1.245 0.615 1.415 0.785 ; 
            RECT 1.245 0.615 1.415 1.125 ; 
            RECT 1.245 0.955 1.415 1.125 ; 
            RECT 1.245 0.955 1.755 1.125 ; 
            RECT 1.585 0.275 1.755 0.445 ; 
            RECT 1.585 0.275 2.095 0.445 ; 
            RECT 1.585 0.955 1.755 1.125 ; 
            RECT 1.585 0.995 1.755 1.325 ; 
            RECT 1.925 0.275 2.095 0.445 ; 
            RECT 1.925 0.275 2.435 0.445 ; 
            RECT 2.265 0.275 2.435 0.445 ; 
            RECT 2.265 0.275 2.775 0.445 ; 
            RECT 2.605 0.275 2.775 0.445 ; 
            RECT 2.605 0.275 2.775 0.785 ; 
            RECT 2.605 0.615 2.775 0.785 ; 
            RECT 2.605 0.615 3.115 0.785 ; 
            RECT 2.945 0.615 3.115 0.785 ; 
            RECT 2.945 0.615 3.325 0.785 ; 
            RECT 3.075 1.875 3.155 2.045 ; 
            RECT 3.155 0.615 3.325 0.785 ; 
            RECT 3.155 0.615 3.595 0.785 ; 
            RECT 3.155 1.875 3.325 2.045 ; 
            RECT 3.155 1.875 3.325 2.385 ; 
            RECT 3.155 1.875 3.595 2.045 ; 
            RECT 3.155 2.215 3.325 2.385 ; 
            RECT 3.155 2.385 3.325 2.465 ; 
            RECT 3.425 0.615 3.595 0.785 ; 
            RECT 3.425 0.615 3.595 1.125 ; 
            RECT 3.425 0.955 3.595 1.125 ; 
            RECT 3.425 0.955 3.595 1.705 ; 
            RECT 3.425 1.535 3.595 1.705 ; 
            RECT 3.425 1.535 3.595 2.045 ; 
            RECT 3.425 1.875 3.595 2.045 ; 
            RECT 0.000 -0.085 3.680 0.085 ; 
            RECT 0.085 -0.085 0.385 0.085 ; 
            RECT 0.215 -0.085 0.595 0.085 ; 
            RECT 0.425 -0.085 0.835 0.085 ; 
            RECT 0.585 0.275 0.665 0.445 ; 
            RECT 0.665 -0.085 0.835 0.445 ; 
            RECT 0.665 -0.085 1.075 0.085 ; 
            RECT 0.665 0.275 0.835 0.445 ; 
            RECT 0.835 0.275 0.915 0.445 ; 
            RECT 0.905 -0.085 1.415 0.085 ; 
            RECT 1.245 -0.085 1.755 0.085 ; 
            RECT 1.585 -0.085 2.095 0.085 ; 
            RECT 1.925 -0.085 2.435 0.085 ; 
            RECT 2.265 -0.085 2.775 0.085 ; 
            RECT 2.605 -0.085 3.115 0.085 ; 
            RECT 2.945 -0.085 3.325 0.085 ; 
            RECT 3.075 0.275 3.155 0.445 ; 
            RECT 3.155 -0.085 3.325 0.445 ; 
            RECT 3.155 -0.085 3.595 0.085 ; 
            RECT 3.155 0.275 3.325 0.445 ; 
            RECT 3.325 0.275 3.405 0.445 ; 
            RECT 0.000 2.635 3.680 2.805 ; 
            RECT 0.085 2.635 0.385 2.805 ; 
            RECT 0.135 2.215 0.215 2.385 ; 
            RECT 0.215 2.215 0.385 2.385 ; 
            RECT 0.215 2.215 0.385 2.805 ; 
            RECT 0.215 2.635 0.595 2.805 ; 
            RECT 0.385 2.215 0.465 2.385 ; 
            RECT 0.425 2.635 0.835 2.805 ; 
            RECT 0.665 2.635 1.075 2.805 ; 
            RECT 0.905 2.635 1.415 2.805 ; 
            RECT 1.245 2.635 1.755 2.805 ; 
            RECT 1.585 2.635 2.095 2.805 ; 
            RECT 1.925 2.635 2.435 2.805 ; 
            RECT 2.265 2.635 2.775 2.805 ; 
            RECT 2.605 2.135 2.775 2.215 ; 
            RECT 2.605 2.215 2.775 2.385 ; 
            RECT 2.605 2.215 2.775 2.805 ; 
            RECT 2.605 2.635 3.115 2.805 ; 
            RECT 2.945 2.635 3.325 2.805 ; 
            RECT 3.155 2.635 3.595 2.805 ; 
    END 
END re_mux2i_1 
END LIBRARY 

