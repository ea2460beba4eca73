VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_aoi21_2
    CLASS CORE  ;
    FOREIGN re_aoi21_2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.220 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.495000  ;
        PORT 
            LAYER li1 ;
                RECT 0.605 0.955 0.975 1.275 ; 
                RECT 0.805 0.955 0.975 1.125 ; 
                RECT 0.805 0.995 0.975 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.495000  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 0.955 0.345 1.275 ; 
                RECT 0.175 0.955 0.345 1.125 ; 
                RECT 0.175 0.955 0.345 1.705 ; 
                RECT 0.175 0.995 0.345 1.325 ; 
                RECT 0.175 1.535 0.345 1.705 ; 
                RECT 0.175 1.535 0.555 1.705 ; 
                RECT 0.385 1.535 0.555 1.705 ; 
                RECT 0.385 1.535 0.765 1.705 ; 
                RECT 0.595 1.535 0.765 1.705 ; 
                RECT 0.595 1.535 0.975 1.705 ; 
                RECT 0.805 1.535 0.975 1.705 ; 
                RECT 0.805 1.535 1.185 1.705 ; 
                RECT 1.015 1.535 1.185 1.705 ; 
                RECT 1.015 1.535 1.395 1.705 ; 
                RECT 1.225 0.955 1.395 1.125 ; 
                RECT 1.225 0.955 1.395 1.705 ; 
                RECT 1.225 0.955 1.605 1.125 ; 
                RECT 1.225 1.535 1.395 1.705 ; 
                RECT 1.435 0.955 1.605 1.125 ; 
                RECT 1.435 0.955 1.815 1.125 ; 
                RECT 1.645 0.955 1.815 1.125 ; 
                RECT 1.645 0.995 1.815 1.325 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.493500  ;
        PORT 
            LAYER li1 ;
                RECT 2.750 0.955 2.920 1.125 ; 
                RECT 2.750 0.955 3.075 1.275 ; 
                RECT 2.750 0.995 2.920 1.325 ; 
        END 
    END B1 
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
        ANTENNADIFFAREA 0.619650  ;
        PORT 
            LAYER li1 ;
                RECT 0.935 0.275 1.015 0.445 ; 
                RECT 0.935 0.615 1.015 0.785 ; 
                RECT 1.015 0.275 1.185 0.445 ; 
                RECT 1.015 0.275 1.185 0.785 ; 
                RECT 1.015 0.615 1.185 0.785 ; 
                RECT 1.015 0.615 1.395 0.785 ; 
                RECT 1.185 0.275 1.265 0.445 ; 
                RECT 1.225 0.615 1.395 0.785 ; 
                RECT 1.225 0.615 1.605 0.785 ; 
                RECT 1.435 0.615 1.605 0.785 ; 
                RECT 1.435 0.615 1.815 0.785 ; 
                RECT 1.645 0.615 1.815 0.785 ; 
                RECT 1.645 0.615 2.050 0.785 ; 
                RECT 1.880 0.615 2.050 0.785 ; 
                RECT 1.880 0.615 2.290 0.785 ; 
                RECT 2.120 0.615 2.290 0.785 ; 
                RECT 2.120 0.615 2.500 0.785 ; 
                RECT 2.250 1.875 2.330 2.045 ; 
                RECT 2.330 0.535 2.500 0.615 ; 
                RECT 2.330 0.615 2.500 0.785 ; 
                RECT 2.330 0.615 2.500 1.125 ; 
                RECT 2.330 0.955 2.500 1.125 ; 
                RECT 2.330 0.955 2.500 1.705 ; 
                RECT 2.330 1.535 2.500 1.705 ; 
                RECT 2.330 1.535 2.500 2.045 ; 
                RECT 2.330 1.785 2.615 2.045 ; 
                RECT 2.330 1.875 2.500 2.045 ; 
                RECT 2.500 1.875 2.580 2.045 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 3.220 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.095 0.615 0.175 0.785 ; 
            RECT 0.175 -0.085 0.345 0.445 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.175 0.275 0.345 0.445 ; 
            RECT 0.175 0.275 0.345 0.785 ; 
            RECT 0.175 0.615 0.345 0.785 ; 
            RECT 0.345 0.615 0.425 0.785 ; 
            RECT 0.385 -0.085 0.765 0.085 ; 
            RECT 0.595 -0.085 0.975 0.085 ; 
            RECT 0.805 -0.085 1.185 0.085 ; 
            RECT 1.015 -0.085 1.395 0.085 ; 
            RECT 1.225 -0.085 1.605 0.085 ; 
            RECT 1.435 -0.085 1.815 0.085 ; 
            RECT 1.645 -0.085 2.050 0.085 ; 
            RECT 1.800 0.275 1.880 0.445 ; 
            RECT 1.880 -0.085 2.050 0.445 ; 
            RECT 1.880 -0.085 2.290 0.085 ; 
            RECT 1.880 0.275 2.050 0.445 ; 
            RECT 2.050 0.275 2.130 0.445 ; 
            RECT 2.120 -0.085 2.500 0.085 ; 
            RECT 2.330 -0.085 2.710 0.085 ; 
            RECT 2.540 -0.085 2.920 0.085 ; 
            RECT 2.670 0.615 2.750 0.785 ; 
            RECT 2.750 -0.085 2.920 0.445 ; 
            RECT 2.750 -0.085 3.135 0.085 ; 
            RECT 2.750 0.275 2.920 0.445 ; 
            RECT 2.750 0.275 2.920 0.785 ; 
            RECT 2.750 0.615 2.920 0.785 ; 
            RECT 2.920 0.615 3.000 0.785 ; 
            RECT 0.000 2.635 3.220 2.805 ; 
            RECT 0.085 2.635 0.345 2.805 ; 
            RECT 0.175 2.635 0.555 2.805 ; 
            RECT 0.385 2.635 0.765 2.805 ; 
            RECT 0.515 2.215 0.595 2.385 ; 
            RECT 0.595 2.215 0.765 2.385 ; 
            RECT 0.595 2.215 0.765 2.805 ; 
            RECT 0.595 2.635 0.975 2.805 ; 
            RECT 0.765 2.215 0.845 2.385 ; 
            RECT 0.805 2.635 1.185 2.805 ; 
            RECT 1.015 2.635 1.395 2.805 ; 
            RECT 1.225 2.635 1.605 2.805 ; 
            RECT 1.355 2.215 1.435 2.385 ; 
            RECT 1.435 2.215 1.605 2.385 ; 
            RECT 1.435 2.215 1.605 2.805 ; 
            RECT 1.435 2.635 1.815 2.805 ; 
            RECT 1.605 2.215 1.685 2.385 ; 
            RECT 1.645 2.635 2.050 2.805 ; 
            RECT 1.880 2.635 2.290 2.805 ; 
            RECT 2.120 2.635 2.500 2.805 ; 
            RECT 2.330 2.635 2.710 2.805 ; 
            RECT 2.540 2.635 2.920 2.805 ; 
            RECT 2.750 2.635 3.135 2.805 ; 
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
            RECT 0.805 1.875 1.185 2.045 ; 
            RECT 1.015 1.875 1.185 2.045 ; 
            RECT 1.015 1.875 1.185 2.385 ; 
            RECT 1.015 1.875 1.395 2.045 ; 
            RECT 1.015 2.215 1.185 2.385 ; 
            RECT 1.015 2.385 1.185 2.465 ; 
            RECT 1.225 1.875 1.395 2.045 ; 
            RECT 1.225 1.875 1.605 2.045 ; 
            RECT 1.435 1.875 1.605 2.045 ; 
            RECT 1.435 1.875 1.815 2.045 ; 
            RECT 1.645 1.875 1.815 2.045 ; 
            RECT 1.645 1.875 2.050 2.045 ; 
            RECT 1.800 1.535 1.880 1.705 ; 
            RECT 1.880 1.535 2.050 1.705 ; 
            RECT 1.880 1.535 2.050 2.045 ; 
            RECT 1.880 1.875 2.050 2.045 ; 
            RECT 1.880 1.875 2.050 2.385 ; 
            RECT 1.880 2.215 2.050 2.385 ; 
            RECT 1.880 2.215 2.290 2.385 ; 
            RECT 1.880 2.385 2.050 2.465 ; 
            RECT 2.050 1.535 2.130 1.705 ; 
            RECT 2.120 2.215 2.290 2.385 ; 
            RECT 2.120 2.215 2.500 2.385 ; 
            RECT 2.330 2.215 2.500 2.385 ; 
            RECT 2.330 2.215 2.710 2.385 ; 
            RECT 2.540 2.215 2.710 2.385 ; 
            RECT 2.540 2.215 2.920 2.385 ; 
            RECT 2.750 2.215 2.920 2.385 ; 
            RECT 2.920 2.215 3.000 2.385 ; 
    END 
END re_aoi21_2 
END LIBRARY 

