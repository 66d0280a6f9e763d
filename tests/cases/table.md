| row | limit | value | where | status |
|---|---|---|---|---|
| bit_errors | <= 0 | 0 | tt | met |
