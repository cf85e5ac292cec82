* ----------------------------------------------------------------------------
* array_loads_small.spice  Array nets with known wire loads
* ----------------------------------------------------------------------------

.subckt sram_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
C0 BL0 VSS 2f
C1 BLB0 VSS 3f
C2 BL0 BLB0 1f
C3 BL1 VSS 2f
C4 BLB1 VSS 3f
C5 BL1 BLB1 1f
C6 BL2 VSS 2f
C7 BLB2 VSS 3f
C8 BL2 BLB2 1f
C9 BL3 VSS 2f
C10 BLB3 VSS 3f
C11 BL3 BLB3 1f
C12 BL4 VSS 2f
C13 BLB4 VSS 3f
C14 BL4 BLB4 1f
C15 BL5 VSS 2f
C16 BLB5 VSS 3f
C17 BL5 BLB5 1f
C18 BL6 VSS 2f
C19 BLB6 VSS 3f
C20 BL6 BLB6 1f
C21 BL7 VSS 2f
C22 BLB7 VSS 3f
C23 BL7 BLB7 1f
C24 BL8 VSS 2f
C25 BLB8 VSS 3f
C26 BL8 BLB8 1f
C27 BL9 VSS 2f
C28 BLB9 VSS 3f
C29 BL9 BLB9 1f
C30 BL10 VSS 2f
C31 BLB10 VSS 3f
C32 BL10 BLB10 1f
C33 BL11 VSS 2f
C34 BLB11 VSS 3f
C35 BL11 BLB11 1f
C36 BL12 VSS 2f
C37 BLB12 VSS 3f
C38 BL12 BLB12 1f
C39 BL13 VSS 2f
C40 BLB13 VSS 3f
C41 BL13 BLB13 1f
C42 BL14 VSS 2f
C43 BLB14 VSS 3f
C44 BL14 BLB14 1f
C45 BL15 VSS 2f
C46 BLB15 VSS 3f
C47 BL15 BLB15 1f
C48 BL15 VSS 5f
C49 WL0 VSS 10f
C50 WL0 BL0 0.5f
C51 WL1 VSS 10f
C52 WL1 BL0 0.5f
C53 WL2 VSS 10f
C54 WL2 BL0 0.5f
C55 WL3 VSS 10f
C56 WL3 BL0 0.5f
C57 WL4 VSS 10f
C58 WL4 BL0 0.5f
C59 WL5 VSS 10f
C60 WL5 BL0 0.5f
C61 WL6 VSS 10f
C62 WL6 BL0 0.5f
C63 WL7 VSS 10f
C64 WL7 BL0 0.5f
C65 WL8 VSS 10f
C66 WL8 BL0 0.5f
C67 WL9 VSS 10f
C68 WL9 BL0 0.5f
C69 WL10 VSS 10f
C70 WL10 BL0 0.5f
C71 WL11 VSS 10f
C72 WL11 BL0 0.5f
C73 WL12 VSS 10f
C74 WL12 BL0 0.5f
C75 WL13 VSS 10f
C76 WL13 BL0 0.5f
C77 WL14 VSS 10f
C78 WL14 BL0 0.5f
C79 WL15 VSS 10f
C80 WL15 BL0 0.5f
C200 BLB0 BL1 0.25f
C201 BLB1 BL2 0.25f
C202 BLB2 BL3 0.25f
C203 BLB3 BL4 0.25f
C204 BLB4 BL5 0.25f
C205 BLB5 BL6 0.25f
C206 BLB6 BL7 0.25f
C207 BLB7 BL8 0.25f
C208 BLB8 BL9 0.25f
C209 BLB9 BL10 0.25f
C210 BLB10 BL11 0.25f
C211 BLB11 BL12 0.25f
C212 BLB12 BL13 0.25f
C213 BLB13 BL14 0.25f
C214 BLB14 BL15 0.25f
.ends
