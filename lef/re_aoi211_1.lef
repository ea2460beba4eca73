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
        PORT 
            LAYER li1 ;
                RECT 1.065 1.080 1.285 1.275 ; 
                RECT 1.115 1.000 1.285 1.330 ; 
                RECT 1.115 1.080 1.285 1.250 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.435 1.000 0.605 1.330 ; 
                RECT 0.435 1.080 0.605 1.250 ; 
                RECT 0.435 1.080 0.775 1.275 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.525 1.080 1.765 1.275 ; 
                RECT 1.595 1.000 1.765 1.330 ; 
                RECT 1.595 1.080 1.765 1.250 ; 
        END 
    END B1 
    PIN C1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.985 1.080 2.245 1.275 ; 
                RECT 2.075 1.000 2.245 1.330 ; 
                RECT 2.075 1.080 2.245 1.250 ; 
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
        PORT 
            LAYER li1 ;
                RECT 1.275 0.615 1.355 0.785 ; 
                RECT 1.355 0.615 1.525 0.785 ; 
                RECT 1.355 0.615 1.765 0.785 ; 
                RECT 1.595 0.615 1.765 0.785 ; 
                RECT 1.595 0.615 2.005 0.785 ; 
                RECT 1.835 0.615 2.005 0.785 ; 
                RECT 1.835 0.615 2.245 0.785 ; 
                RECT 2.075 0.615 2.245 0.785 ; 
                RECT 2.075 0.615 2.485 0.785 ; 
                RECT 2.235 1.530 2.315 1.700 ; 
                RECT 2.315 0.615 2.485 0.785 ; 
                RECT 2.315 0.615 2.585 0.785 ; 
                RECT 2.315 1.530 2.485 1.700 ; 
                RECT 2.315 1.530 2.585 1.700 ; 
                RECT 2.415 0.615 2.585 0.785 ; 
                RECT 2.415 0.615 2.585 1.250 ; 
                RECT 2.415 0.615 2.615 0.935 ; 
                RECT 2.415 1.080 2.585 1.250 ; 
                RECT 2.415 1.080 2.585 1.700 ; 
                RECT 2.415 1.530 2.585 1.700 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 2.760 0.085 ; 
            RECT 0.095 -0.085 0.365 0.085 ; 
            RECT 0.195 -0.085 0.365 0.445 ; 
            RECT 0.195 -0.085 0.605 0.085 ; 
            RECT 0.195 0.275 0.365 0.445 ; 
            RECT 0.195 0.445 0.365 0.525 ; 
            RECT 0.435 -0.085 0.945 0.085 ; 
            RECT 0.775 -0.085 1.285 0.085 ; 
            RECT 1.115 -0.085 1.525 0.085 ; 
            RECT 1.355 -0.085 1.765 0.085 ; 
            RECT 1.595 -0.085 2.005 0.085 ; 
            RECT 1.755 0.275 1.835 0.445 ; 
            RECT 1.835 -0.085 2.005 0.445 ; 
            RECT 1.835 -0.085 2.245 0.085 ; 
            RECT 1.835 0.275 2.005 0.445 ; 
            RECT 2.005 0.275 2.085 0.445 ; 
            RECT 2.075 -0.085 2.485 0.085 ; 
            RECT 2.315 -0.085 2.585 0.085 ; 
            RECT 0.000 2.635 2.760 2.805 ; 
            RECT 0.095 2.635 0.365 2.805 ; 
            RECT 0.195 2.635 0.605 2.805 ; 
            RECT 0.435 2.635 0.945 2.805 ; 
            RECT 0.775 2.130 0.945 2.210 ; 
            RECT 0.775 2.210 0.945 2.380 ; 
            RECT 0.775 2.210 0.945 2.805 ; 
            RECT 0.775 2.635 1.285 2.805 ; 
            RECT 1.115 2.635 1.525 2.805 ; 
            RECT 1.355 2.635 1.765 2.805 ; 
            RECT 1.595 2.635 2.005 2.805 ; 
            RECT 1.835 2.635 2.245 2.805 ; 
            RECT 2.075 2.635 2.485 2.805 ; 
            RECT 2.315 2.635 2.585 2.805 ; 
            RECT 0.115 1.530 0.195 1.700 ; 
            RECT 0.195 1.530 0.365 1.700 ; 
            RECT 0.195 1.530 0.605 1.700 ; 
            RECT 0.435 1.530 0.605 1.700 ; 
            RECT 0.435 1.530 0.945 1.700 ; 
            RECT 0.775 1.530 0.945 1.700 ; 
            RECT 0.775 1.530 1.285 1.700 ; 
            RECT 1.115 1.530 1.285 1.700 ; 
            RECT 1.115 1.530 1.525 1.700 ; 
            RECT 1.355 1.530 1.525 1.700 ; 
            RECT 1.525 1.530 1.605 1.700 ; 
    END 
END re_aoi211_1 
END LIBRARY 

