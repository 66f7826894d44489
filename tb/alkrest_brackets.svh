// Model brackets

// Each bracket is a stated limit that covers every corner, not a
// measurement, and the bench runs every combination of them.
//
// Delay: 2 ns is the comparator delay row's limit. 0.4 ns is under half of
// the fastest corner's delay, 0.87 ns at ff_hot (Model runs, Model bench
// results).
//
// Offset: plus and minus 14 mV are the offset's mean and five sigmas at
// the 2.5 mV design sigma (Alkrest column architecture, Budgets). Five
// sigmas at the 5 mV limit, 25 mV, exceed half an LSB at the largest Ct
// bracket (20.4 mV), where a correct model returns wrong codes.
//
// Ct: the model bench measures Ct from 404.5 fF at ff_hot to 561.5 fF at
// ss_cold (Model runs, Model bench results), and the brackets take 10%
// beyond each end, 364 fF and 618 fF. With CU at 14 fF and VDD at 1.8 V
// the line then steps 40.8 mV to 69.2 mV a count, around every corner's
// measured step of 47.0 mV to 56.2 mV.
localparam real CU           = 14.0e-15;
localparam real DELAY_SHORT  = 0.4;
localparam real DELAY_LIMIT  = 2.0;
localparam real OFFSET_LIMIT = 14.0e-3;
localparam real CT_LOW       = 364.0e-15;
localparam real CT_HIGH      = 618.0e-15;
localparam int  BRACKETS     = 8;
