# demo

## 1. Blocks

A small macro.

## 2. Ports and timing

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock. |

## 3. Layout

None.
