VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_aoi221_1
    CLASS CORE  ;
    FOREIGN re_aoi221_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.875 0.955 3.045 1.125 ; 
                RECT 2.875 0.955 3.075 1.275 ; 
                RECT 2.875 0.995 3.045 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.245 0.955 2.415 1.125 ; 
                RECT 2.245 0.955 2.615 1.275 ; 
                RECT 2.245 0.995 2.415 1.325 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.605 0.955 0.995 1.275 ; 
                RECT 0.825 0.955 0.995 1.125 ; 
                RECT 0.825 0.995 0.995 1.325 ; 
        END 
    END B1 
    PIN B2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.305 0.955 1.475 1.125 ; 
                RECT 1.305 0.955 1.695 1.275 ; 
                RECT 1.305 0.995 1.475 1.325 ; 
        END 
    END B2 
    PIN C1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.955 0.365 1.275 ; 
                RECT 0.195 0.955 0.365 1.125 ; 
                RECT 0.195 0.995 0.365 1.325 ; 
        END 
    END C1 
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
                RECT 0.115 1.535 0.195 1.705 ; 
                RECT 0.195 1.535 0.365 1.705 ; 
                RECT 0.195 1.535 0.365 2.045 ; 
                RECT 0.195 1.535 0.575 1.705 ; 
                RECT 0.195 1.875 0.365 2.045 ; 
                RECT 0.195 1.875 0.365 2.385 ; 
                RECT 0.195 2.215 0.365 2.385 ; 
                RECT 0.195 2.385 0.365 2.465 ; 
                RECT 0.405 1.535 0.575 1.705 ; 
                RECT 0.405 1.535 0.785 1.705 ; 
                RECT 0.535 0.275 0.615 0.445 ; 
                RECT 0.535 0.615 0.615 0.785 ; 
                RECT 0.615 0.275 0.785 0.445 ; 
                RECT 0.615 0.275 0.785 0.785 ; 
                RECT 0.615 0.615 0.785 0.785 ; 
                RECT 0.615 0.615 0.995 0.785 ; 
                RECT 0.615 1.535 0.785 1.705 ; 
                RECT 0.615 1.535 0.995 1.705 ; 
                RECT 0.785 0.275 0.865 0.445 ; 
                RECT 0.825 0.615 0.995 0.785 ; 
                RECT 0.825 0.615 1.235 0.785 ; 
                RECT 0.825 1.535 0.995 1.705 ; 
                RECT 0.825 1.535 1.235 1.705 ; 
                RECT 1.065 0.615 1.235 0.785 ; 
                RECT 1.065 0.615 1.475 0.785 ; 
                RECT 1.065 1.535 1.235 1.705 ; 
                RECT 1.065 1.535 1.475 1.705 ; 
                RECT 1.305 0.615 1.475 0.785 ; 
                RECT 1.305 0.615 1.685 0.785 ; 
                RECT 1.305 1.535 1.475 1.705 ; 
                RECT 1.305 1.535 1.685 1.705 ; 
                RECT 1.515 0.615 1.685 0.785 ; 
                RECT 1.515 0.615 2.205 0.785 ; 
                RECT 1.515 1.535 1.685 1.705 ; 
                RECT 1.515 1.535 2.205 1.705 ; 
                RECT 2.035 0.615 2.205 0.785 ; 
                RECT 2.035 0.615 2.415 0.785 ; 
                RECT 2.035 1.535 2.205 1.705 ; 
                RECT 2.035 1.535 2.415 1.705 ; 
                RECT 2.245 0.615 2.415 0.785 ; 
                RECT 2.245 0.615 2.625 0.785 ; 
                RECT 2.245 1.535 2.415 1.705 ; 
                RECT 2.245 1.535 2.625 1.705 ; 
                RECT 2.455 0.615 2.625 0.785 ; 
                RECT 2.455 0.615 2.835 0.785 ; 
                RECT 2.455 1.535 2.625 1.705 ; 
                RECT 2.455 1.535 2.835 1.705 ; 
                RECT 2.665 0.615 2.835 0.785 ; 
                RECT 2.665 0.615 3.045 0.785 ; 
                RECT 2.665 1.535 2.835 1.705 ; 
                RECT 2.665 1.535 3.045 1.705 ; 
                RECT 2.875 0.615 3.045 0.785 ; 
                RECT 2.875 0.615 3.595 0.785 ; 
                RECT 2.875 1.535 3.045 1.705 ; 
                RECT 2.875 1.535 3.595 1.705 ; 
                RECT 3.365 1.445 3.595 1.705 ; 
                RECT 3.425 0.615 3.595 0.785 ; 
                RECT 3.425 0.615 3.595 1.125 ; 
                RECT 3.425 0.955 3.595 1.125 ; 
                RECT 3.425 0.955 3.595 1.705 ; 
                RECT 3.425 1.535 3.595 1.705 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 3.680 0.085 ; 
            RECT 0.085 -0.085 0.365 0.085 ; 
            RECT 0.195 -0.085 0.365 0.445 ; 
            RECT 0.195 -0.085 0.575 0.085 ; 
            RECT 0.195 0.275 0.365 0.445 ; 
            RECT 0.195 0.445 0.365 0.525 ; 
            RECT 0.405 -0.085 0.785 0.085 ; 
            RECT 0.615 -0.085 0.995 0.085 ; 
            RECT 0.825 -0.085 1.235 0.085 ; 
            RECT 1.065 -0.085 1.475 0.085 ; 
            RECT 1.305 -0.085 1.685 0.085 ; 
            RECT 1.435 0.275 1.515 0.445 ; 
            RECT 1.515 -0.085 1.685 0.445 ; 
            RECT 1.515 -0.085 2.205 0.085 ; 
            RECT 1.515 0.275 1.685 0.445 ; 
            RECT 1.515 0.275 2.205 0.445 ; 
            RECT 2.035 -0.085 2.205 0.445 ; 
            RECT 2.035 -0.085 2.415 0.085 ; 
            RECT 2.035 0.275 2.205 0.445 ; 
            RECT 2.205 0.275 2.285 0.445 ; 
            RECT 2.245 -0.085 2.625 0.085 ; 
            RECT 2.455 -0.085 2.835 0.085 ; 
            RECT 2.665 -0.085 3.045 0.085 ; 
            RECT 2.875 -0.085 3.595 0.085 ; 
            RECT 0.000 2.635 3.680 2.805 ; 
            RECT 0.085 2.635 0.365 2.805 ; 
            RECT 0.195 2.635 0.575 2.805 ; 
            RECT 0.405 2.635 0.785 2.805 ; 
            RECT 0.615 2.635 0.995 2.805 ; 
            RECT 0.825 2.635 1.235 2.805 ; 
            RECT 1.065 2.635 1.475 2.805 ; 
            RECT 1.305 2.635 1.685 2.805 ; 
            RECT 1.515 2.635 2.205 2.805 ; 
            RECT 2.035 2.635 2.415 2.805 ; 
            RECT 2.245 2.635 2.625 2.805 ; 
            RECT 2.375 2.215 2.455 2.385 ; 
            RECT 2.455 2.215 2.625 2.385 ; 
            RECT 2.455 2.215 2.625 2.805 ; 
            RECT 2.455 2.635 2.835 2.805 ; 
            RECT 2.625 2.215 2.705 2.385 ; 
            RECT 2.665 2.635 3.045 2.805 ; 
            RECT 2.875 2.635 3.595 2.805 ; 
            RECT 0.985 2.215 1.065 2.385 ; 
            RECT 1.065 2.215 1.235 2.385 ; 
            RECT 1.065 2.215 1.475 2.385 ; 
            RECT 1.305 2.215 1.475 2.385 ; 
            RECT 1.305 2.215 1.685 2.385 ; 
            RECT 1.515 2.215 1.685 2.385 ; 
            RECT 1.515 2.215 2.205 2.385 ; 
            RECT 1.955 1.875 2.035 2.045 ; 
            RECT 2.035 1.875 2.205 2.045 ; 
            RECT 2.035 1.875 2.205 2.385 ; 
            RECT 2.035 1.875 2.415 2.045 ; 
            RECT 2.035 2.215 2.205 2.385 ; 
            RECT 2.035 2.385 2.205 2.465 ; 
            RECT 2.245 1.875 2.415 2.045 ; 
            RECT 2.245 1.875 2.625 2.045 ; 
            RECT 2.455 1.875 2.625 2.045 ; 
            RECT 2.455 1.875 2.835 2.045 ; 
            RECT 2.665 1.875 2.835 2.045 ; 
            RECT 2.665 1.875 3.045 2.045 ; 
            RECT 2.875 1.875 3.045 2.045 ; 
            RECT 2.875 1.875 3.045 2.385 ; 
            RECT 2.875 2.215 3.045 2.385 ; 
            RECT 2.875 2.385 3.045 2.465 ; 
            RECT 3.045 1.875 3.125 2.045 ; 
            RECT 0.535 1.875 0.615 2.045 ; 
            RECT 0.615 1.875 0.785 2.045 ; 
            RECT 0.615 1.875 0.785 2.385 ; 
            RECT 0.615 1.875 0.995 2.045 ; 
            RECT 0.615 2.215 0.785 2.385 ; 
            RECT 0.615 2.385 0.785 2.465 ; 
            RECT 0.825 1.875 0.995 2.045 ; 
            RECT 0.825 1.875 1.235 2.045 ; 
            RECT 1.065 1.875 1.235 2.045 ; 
            RECT 1.065 1.875 1.475 2.045 ; 
            RECT 1.305 1.875 1.475 2.045 ; 
            RECT 1.305 1.875 1.685 2.045 ; 
            RECT 1.515 1.875 1.685 2.045 ; 
            RECT 1.685 1.875 1.765 2.045 ; 
    END 
END re_aoi221_1 
END LIBRARY 

