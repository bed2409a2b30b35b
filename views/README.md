# Behavioural view of the clock generator

pll_behav is a SystemVerilog view of the whole IP for chip integration under an event simulator. It holds the real control logic (pll_ctrl from rtl/) and wraps it in behavioural analog blocks. The analog side is pll_analog_model, the same model that the logic testbench uses, and the view adds its own post-divider, output clock and acquisition timer. The supplies vdd and vss are left out of the view.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | 195 to 200 MHz reference |
| rst_n | input | asynchronous reset, active low |
| reg_req, reg_write, reg_addr[3:0], reg_data[7:0] | input | register access, four-phase handshake |
| reg_ack, reg_rdata[7:0] | output | acknowledge and read data, straight from pll_ctrl |
| clk_out_p, clk_out_n | output | output clock at the oscillator frequency divided by 1, 2 or 4 |
| lock, lol, cal_fail | output | from pll_ctrl |

## What is modelled

The reference is divided by two to clk_logic. The oscillator frequency follows the band code, the tail code (through amp_ok) and vctrl, with the parameters of pll_analog_model, and fb_half runs at the oscillator frequency divided by 64. vctrl is held at vhold until cp_en rises and then follows a first-order loop. The post-divider captures div_sel on its own two-flop copy of div_req, clocked at a quarter of the oscillator, and resets to /1. Select 3 gives /4, as the macro's decode does. clk_out_p toggles on a realtime half period of the divided oscillator.

At pump enable the view takes the band's frequency error e0 at vhold and raises its internal signal settled after tau ln(e0 tau / 50 ps), the time at which a first-order loop's phase error falls below the 50 ps of the model's lock criterion.

| Parameter | Default | Meaning |
|---|---|---|
| LOOP_TAU_NS | 917.5 | loop time constant in ns |
| PHASE_LIMIT_NS | 0.05 | phase error that counts as settled |

LOOP_TAU_NS is fitted, so that the acquisition of the typical case below equals the model's acquisition time at tt (1.754 µs, model bench at tt on commit 2dd5e37). The lock time agreement therefore checks the sequencing of the real logic and the fit, and the view's acquisition is not an independent prediction of the loop. The comparison computes the model's lock time when it runs, through the model's own sequencing and acquisition code, from the loop that the model bench printed at tt on commit 2dd5e37 (gain, pump currents, filter, reset overlap and band step), so a change in the model's acquisition makes the comparison fail until the view is fitted again. The view has been compared with the model at tt alone.

## What is not modelled

Phase noise, jitter, spurs, the supply and temperature, the amplitude of the output, the slow mode of the loop and cycle slips during acquisition are not modelled. The output clock switches mode at the captured select without the CML divider's pulse shapes.

## Comparison with the model

`make behav` runs the testbench views/pll_behav_tb.sv under Icarus and compares its event times with model/sequence.py, and tests/test_behav_view.py does the same under pytest. The typical case runs a 195 MHz reference with the oscillator scaled so that the search ends on code 0 and counts it again, the case whose lock time the model states. Step times are counted from the release of the logic's own reset synchroniser, which comes 2.25 logic cycles after rst_n. A step may differ from the model by one logic cycle, and the lock time by 5 %.

| Event | View (logic cycles) | Model (logic cycles) |
|---|---|---|
| end of start-up wait | 32 | 32 |
| end of amplitude calibration | 92 | 92 |
| end of band search, with the recount | 612 | 612 |
| pump enable | 613 | 612 (release of the hold) |

Pump enable comes one cycle after the search ends because hold and cp_en are registered from the sequencer state. From rst_n, the view's lock time is 8.053 µs against the model's 8.031 µs (computed from the loop of the model bench at tt, commit 2dd5e37), a difference of 0.28 %. The lock flag rises at 7.623 µs, on the 128th clk_logic edge after pump enable, which the testbench counts. The comparison requires exactly the 4 windows of 32 cycles, with the event's time within half a cycle of that count. With no tail code reaching the swing target, cal_fail is set and the pump is still enabled. Writes of select 2 (/4), 1 (/2), 3 (taken as /4) and 0 (/1) to the control register give output periods of 4, 2, 4 and 1 oscillator cycles. These view figures come from the view's own Icarus run, not from the schematic or the extracted layout.
