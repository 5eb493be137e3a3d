# Linearity staircase: the first level read the filter's lag

## Design

The linearity bench steps dC through nine levels over +-360 fF, 50 us each, and averages outp - outn over the last 10 us of each level.

## Failure

In the CI run of commit e39977a the row missed at ff_hot (0.579 %) and ss_cold (0.504 %), with 0.483 % at tt. The residuals were +3.5 to +4.7 mV on the first level and within about 2 mV elsewhere. Fitting levels two to nine alone gave 0.06 to 0.12 %. Starting the filter at the first level's nominal output instead of vcm still left 2.2 to 4.2 mV on the first level.

## Cause

The output filter is fed through about 1.4 Mohm and loaded by the hub ADC's sampled 2 pF, so at the end of a 50 us level the output still lags the step before it by 2.5 to 4 mV. Every level after an equal 90 fF step lags by the same amount, which the fitted line absorbs, but the first level had no step before it.

## Fix

The staircase starts with a 60 us lead-in at -450 fF, so every measured level follows an equal step, and the filter starts from the lead-in's nominal output. The bench then read 0.104 % at tt, 0.106 % at ss_cold and 0.085 % at ff_hot (signoff sim, linearity, all corners).
