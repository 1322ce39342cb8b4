| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clean start-up from a supply ramp: time from the supply reaching 90% until the outputs settle, transistors | at most 100 |  | us |  |  |  | not measured |
