VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_aoi221_1
    CLASS CORE  ;
    FOREIGN re_aoi221_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.220 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.605 0.275 0.805 0.595 ; 
                RECT 0.635 0.275 0.805 0.445 ; 
                RECT 0.635 0.275 0.805 0.785 ; 
                RECT 0.635 0.615 0.805 0.785 ; 
                RECT 0.635 0.615 0.805 1.125 ; 
                RECT 0.635 0.955 0.805 1.125 ; 
                RECT 0.635 0.955 1.015 1.125 ; 
                RECT 0.845 0.955 1.015 1.125 ; 
                RECT 0.845 0.995 1.015 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.955 0.385 1.275 ; 
                RECT 0.215 0.955 0.385 1.125 ; 
                RECT 0.215 0.995 0.385 1.325 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.835 0.955 3.005 1.125 ; 
                RECT 2.835 0.955 3.075 1.275 ; 
                RECT 2.835 0.995 3.005 1.325 ; 
        END 
    END B1 
    PIN B2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.985 0.955 2.375 1.275 ; 
                RECT 2.205 0.955 2.375 1.125 ; 
                RECT 2.205 0.995 2.375 1.325 ; 
        END 
    END B2 
    PIN C1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.525 0.955 1.695 1.125 ; 
                RECT 1.525 0.955 1.695 1.275 ; 
                RECT 1.525 0.995 1.695 1.325 ; 
        END 
    END C1 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 3.220 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 3.220 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 3.410 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 3.220 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.065 0.275 1.355 0.595 ; 
                RECT 1.105 0.275 1.185 0.445 ; 
                RECT 1.185 0.275 1.355 0.445 ; 
                RECT 1.185 0.275 1.355 0.785 ; 
                RECT 1.185 0.615 1.355 0.785 ; 
                RECT 1.185 0.615 1.355 1.125 ; 
                RECT 1.185 0.615 1.695 0.785 ; 
                RECT 1.185 0.955 1.355 1.125 ; 
                RECT 1.185 0.955 1.355 1.705 ; 
                RECT 1.185 1.535 1.355 1.705 ; 
                RECT 1.185 1.535 1.695 1.705 ; 
                RECT 1.355 0.275 1.435 0.445 ; 
                RECT 1.525 0.615 1.695 0.785 ; 
                RECT 1.525 0.615 2.035 0.785 ; 
                RECT 1.525 1.535 1.695 1.705 ; 
                RECT 1.525 1.535 2.035 1.705 ; 
                RECT 1.865 0.615 2.035 0.785 ; 
                RECT 1.865 0.615 2.375 0.785 ; 
                RECT 1.865 1.535 2.035 1.705 ; 
                RECT 1.865 1.535 2.375 1.705 ; 
                RECT 2.205 0.615 2.375 0.785 ; 
                RECT 2.205 0.615 2.585 0.785 ; 
                RECT 2.205 1.535 2.375 1.705 ; 
                RECT 2.205 1.535 2.585 1.705 ; 
                RECT 2.335 1.875 2.415 2.045 ; 
                RECT 2.415 0.615 2.585 0.785 ; 
                RECT 2.415 0.615 2.795 0.785 ; 
                RECT 2.415 1.535 2.585 1.705 ; 
                RECT 2.415 1.535 2.585 2.045 ; 
                RECT 2.415 1.875 2.585 2.045 ; 
                RECT 2.585 1.535 2.665 1.705 ; 
                RECT 2.585 1.875 2.665 2.045 ; 
                RECT 2.625 0.615 2.795 0.785 ; 
                RECT 2.625 0.615 3.005 0.785 ; 
                RECT 2.755 0.275 2.835 0.445 ; 
                RECT 2.835 0.275 3.005 0.445 ; 
                RECT 2.835 0.275 3.005 0.785 ; 
                RECT 2.835 0.615 3.005 0.785 ; 
                RECT 3.005 0.275 3.085 0.445 ; 
                RECT 3.005 0.615 3.085 0.785 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 3.220 0.085 ; 
            RECT 0.085 -0.085 0.385 0.085 ; 
            RECT 0.215 -0.085 0.385 0.445 ; 
            RECT 0.215 -0.085 0.595 0.085 ; 
            RECT 0.215 0.275 0.385 0.445 ; 
            RECT 0.215 0.445 0.385 0.525 ; 
            RECT 0.425 -0.085 0.805 0.085 ; 
            RECT 0.635 -0.085 1.015 0.085 ; 
            RECT 0.845 -0.085 1.355 0.085 ; 
            RECT 1.185 -0.085 1.695 0.085 ; 
            RECT 1.525 -0.085 2.035 0.085 ; 
            RECT 1.785 0.275 1.865 0.445 ; 
            RECT 1.865 -0.085 2.035 0.445 ; 
            RECT 1.865 -0.085 2.375 0.085 ; 
            RECT 1.865 0.275 2.035 0.445 ; 
            RECT 2.035 0.275 2.115 0.445 ; 
            RECT 2.205 -0.085 2.585 0.085 ; 
            RECT 2.415 -0.085 2.795 0.085 ; 
            RECT 2.625 -0.085 3.005 0.085 ; 
            RECT 2.835 -0.085 3.135 0.085 ; 
            RECT 0.000 2.635 3.220 2.805 ; 
            RECT 0.085 2.635 0.385 2.805 ; 
            RECT 0.215 2.635 0.595 2.805 ; 
            RECT 0.425 2.635 0.805 2.805 ; 
            RECT 0.555 2.215 0.635 2.385 ; 
            RECT 0.635 2.215 0.805 2.385 ; 
            RECT 0.635 2.215 0.805 2.805 ; 
            RECT 0.635 2.635 1.015 2.805 ; 
            RECT 0.805 2.215 0.885 2.385 ; 
            RECT 0.845 2.635 1.355 2.805 ; 
            RECT 1.185 2.635 1.695 2.805 ; 
            RECT 1.525 2.635 2.035 2.805 ; 
            RECT 1.865 2.635 2.375 2.805 ; 
            RECT 2.205 2.635 2.585 2.805 ; 
            RECT 2.415 2.635 2.795 2.805 ; 
            RECT 2.625 2.635 3.005 2.805 ; 
            RECT 2.835 2.635 3.135 2.805 ; 
            RECT 0.135 1.535 0.215 1.705 ; 
            RECT 0.215 1.535 0.385 1.705 ; 
            RECT 0.215 1.535 0.385 2.045 ; 
            RECT 0.215 1.875 0.385 2.045 ; 
            RECT 0.215 1.875 0.385 2.385 ; 
            RECT 0.215 1.875 0.595 2.045 ; 
            RECT 0.215 2.215 0.385 2.385 ; 
            RECT 0.215 2.385 0.385 2.465 ; 
            RECT 0.385 1.535 0.465 1.705 ; 
            RECT 0.425 1.875 0.595 2.045 ; 
            RECT 0.425 1.875 0.805 2.045 ; 
            RECT 0.635 1.875 0.805 2.045 ; 
            RECT 0.635 1.875 1.015 2.045 ; 
            RECT 0.845 1.875 1.015 2.045 ; 
            RECT 0.845 1.875 1.355 2.045 ; 
            RECT 1.185 1.875 1.355 2.045 ; 
            RECT 1.185 1.875 1.355 2.385 ; 
            RECT 1.185 2.215 1.355 2.385 ; 
            RECT 1.185 2.385 1.355 2.465 ; 
            RECT 1.355 1.875 1.435 2.045 ; 
            RECT 1.785 1.875 1.865 2.045 ; 
            RECT 1.865 1.875 2.035 2.045 ; 
            RECT 1.865 1.875 2.035 2.385 ; 
            RECT 1.865 2.215 2.035 2.385 ; 
            RECT 1.865 2.215 2.375 2.385 ; 
            RECT 1.865 2.385 2.035 2.465 ; 
            RECT 2.035 1.875 2.115 2.045 ; 
            RECT 2.205 2.215 2.375 2.385 ; 
            RECT 2.205 2.215 2.585 2.385 ; 
            RECT 2.415 2.215 2.585 2.385 ; 
            RECT 2.415 2.215 2.795 2.385 ; 
            RECT 2.625 2.215 2.795 2.385 ; 
            RECT 2.625 2.215 3.005 2.385 ; 
            RECT 2.835 1.795 3.005 1.875 ; 
            RECT 2.835 1.875 3.005 2.045 ; 
            RECT 2.835 1.875 3.005 2.385 ; 
            RECT 2.835 2.215 3.005 2.385 ; 
            RECT 2.835 2.385 3.005 2.465 ; 
    END 
END re_aoi221_1 
END LIBRARY 

