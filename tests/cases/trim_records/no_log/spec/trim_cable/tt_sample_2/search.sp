* trim search, cut short before the bench wrote its log
.end
